Ready chain's VREF pair too weak at slow_cold, 0 C
==================================================

With the ready chain's VREF pair at 1 um by 0.13 um and two devices in series under it,
the pair's threshold at ss, 0 C lay at VREF's own level. In one pg sample (slow_cold, 0 C,
sample 15) READY never rose on the ramp to 1.1 V, so PGOOD stayed low and the pg rows had
no value.

Fix: the pair is 4 um wide, so it passes VREF well under its level at every corner. The
pair is not meant as a precise check of VREF: the start-up's release, the headroom replica
and the delay carry that.
