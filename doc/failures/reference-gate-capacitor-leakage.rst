READY delay capacitor leaked at ff, 70 C
========================================

The READY delay first used a 10 um by 10 um NMOS gate as its 1 pF capacitor, and a
0.3 um by 0.13 um device to empty it. At ff, 70 C the gate's tunnelling current and the
short device's leakage (the ready chain's node rests 40 mV above VSS there) held the delay
node at 0.43 V. The inverter after it then drew 9.7 uA in the iq bench, READY stayed low,
and the stab bench's operating point could not set the shunt current.

Fix: the capacitor is a 25 um by 25 um MIM and the discharge device is 0.15 um by 8 um.
The housekeeping draws 501 nA at ff, 70 C and 322 nA at tt from 1.2 V.
