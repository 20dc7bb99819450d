Long NMOS drain sensitivity moves the reference with supply
===========================================================

Even at L = 20 um, the long NMOS of the core changed current by 19 % over 0.8 V of drain
voltage, which made the core current follow VSTORE.

Fix: a cascode, gated by the reference's own bias line, holds the drain of the
ratioed NMOS.
