Clamp bench started from a low storage node
============================================

One sample of the clamp bench reported a setpoint of 0.93 V. Its operating point fell
back on source stepping, which drops .ic, so the run started at 0.88 V and the 1 uF
reservoir charged too slowly to reach regulation in 3 ms.

Fix: the clamp bench holds VSTORE at the supply through a switch for 200 us before it
lets the loop regulate.
