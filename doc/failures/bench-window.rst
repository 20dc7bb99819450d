rf bench wrote the free window twice
====================================

The rf deck chose its hold and free windows with an ngspice if on a string, which
ngspice reads as a vector comparison that always failed, so both files held the last
20 free cycles and the held current was read from the wrong phase.

Fix: the window ends are vectors named after each window, and the port measurement
refuses a run whose held window does not end before its free window starts.
