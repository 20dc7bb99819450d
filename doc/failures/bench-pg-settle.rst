Power-good settle level read during the forced start
====================================================

The pg bench read pgood_settle_v, the highest PGOOD level while VSTORE rests at 0.85 V
before the ramp, from time zero. Where the operating point at the forced start fails,
ngspice finds one by source stepping in which the comparator reads "above", so PGOOD
starts at VSTORE and falls once the reference has settled, at 52 us at the latest. At
slow_cold, 0 C the figure read 0.85 V in 10 to 11 of 20 samples although PGOOD then
stayed low for the rest of the settle phase.

Fix: the level is read from 1 ms to the start of the ramp. VREF is within 0.1 mV of its
settled value by 0.2 ms (slow_cold, 0 C, sample 6). The edge count of rows
pg_single_rise and pg_single_fall starts at the ramp for the same reason.
