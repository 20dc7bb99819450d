Core starts without its start-up device
=======================================

The core's loop gain exceeds one at very small currents, so it rose from a 0 V ramp on
its own. A cut start-up device then went unnoticed by the start-up bench, although a
chip whose supply rises fast could stay off.

Fix: a weak hold device keeps PBIAS at VSTORE until the start-up fires, so only the
start-up device can start the core. The planted fault startup_device_cut checks this.
