Subtracting diode ran out of saturation at fast_hot
===================================================

With a low-density diode subtracting its voltage from the follower node, the diode's
source-gate voltage fell to 32 mV at ff, 70 C. A diode-connected device has its drain
voltage equal to that gate voltage, so it left saturation and VREF fell by 9 mV between
50 and 70 C at that corner alone.

Fix: the follower and diode run at a density that keeps the diode near 70 mV at ff,
70 C (115 mV at tt), and the core diode is three 2 um devices in series so that its own
voltage stays above 90 mV there. VREF then moves 4.6 mV from 0 to 70 C at ff.
