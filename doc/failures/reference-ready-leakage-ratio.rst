READY held on a ratio of leakage currents
=========================================

READY rose when the VREF-gated pull-down beat a fifth of the core current. At 0.19 V of
VSTORE every current in that comparison is a leakage, so READY rose there (tt and ff,
70 C) while the core reached half its current only at 0.47 V and 0.29 V. With PBIAS off,
the detector's Schmitt output also sat high, so READY was the only guard on PGOOD. On a
1 ms ramp at slow_cold PGOOD followed VSTORE from 0.43 V, and the clamp, regulating to
3 VREF while VREF was low, sank 57 uA at 0.95 V. The start-up bench saw none of it: it
printed pgood_early_v and shunt_early_ua with no row, and its 1 kohm source made a 1 ms
ramp into 1 uF a slow one.

Fix: READY now needs the start-up released on the core current, VSTORE above a replica of
the VREF branch's headroom, VREF past the ready chain's pair, and then a delay charged by
the core current. The detector's second stage reads "below" while READY is low. The
startup bench ramps from 0 V in 1 ms, 10 ms and 1 s through 10 ohm into 1 uF, and rows
hold PGOOD under 0.1 V below 0.9 V and the shunt under 1 uA below 1.1 V.
