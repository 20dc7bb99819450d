Clamp OTA offset from the shunt gate voltage
============================================

With the 1u/8u mirror the OTA still moved the setpoint 9.4 to 13.9 mV above 3 VREF
(DC, ideal VREF, every corner at 0, 27 and 70 C). In regulation the shunt gate sits at
the shunt's gate voltage for 10 uA, 0.29 to 0.47 V, while the mirror diode and the
drain of the TCLAMP input sit 0.17 to 0.22 V lower. The output-side mirror device and
input device therefore see larger drain voltages than their partners, and the offset is
that difference divided by the OTA's gain.

Three fixes were tried first. A mirror of four series units raised the diode voltage
and the gain and left 2 mV, but the phase margin at slow_cold, 1 uF and 100 uA fell
from 82 to 57 degrees. The crossover moves up with the gain, and near 10 kHz the rhigh
divider's own distributed capacitance adds 12 degrees of lag at TCLAMP. A cascoded
mirror removed the offset but raised the gain six times, and the margin fell to 25
degrees. A level-shift diode under the whole output side kept the gain and removed the
offset, but below the setpoint the gate could not fall under the diode's drop (0.15 V
at 1.0 V, ff, 70 C), and the shunt leaked 64 nA instead of 10 nA.

Fix: each mirror side is split into two equal units. On the input side one unit is the
diode, under a diode-connected level shift whose top takes the pair's drain, and the
other unit's drain is on that top node. The output side is the same, with the gate in
place of the top node. In regulation the top node and the gate are both near the
shunt's gate voltage, so the two input devices, the two direct units and the two units
under the shifts each see equal drain voltages. Below the setpoint the direct unit pulls
the gate to 17 mV (1.0 V, ff, 70 C). The units are single 1u/16u devices. Pairs of
1u/8u units in series had a higher output resistance, and the margin at slow_cold was
66 degrees against 76 with the single units (DC bias from ideal sources).
