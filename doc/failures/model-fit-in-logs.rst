Power laws fitted in logs missed the current by 15 %
=====================================================

The first fit took the line through the two held levels of each power as V_oc and R_o and
fitted each as a power law by least squares in logs. On held runs at tt from -16 to 0 dBm
(0.8 and 1.0 V, extracted rectifier) that fit missed the current at -10 dBm and 0.9 V by 15
to 23 %, even with -10 dBm among the fit powers. The current is a small difference,
(V_oc - V) / R_o with V_oc near 2.4 V, and V_oc(P) bends over a decade of power: the
output rises from 1.1 uA at -16 dBm to 24.4 uA at -10 dBm (0.8 V, 915 MHz), so a few
percent of V_oc move the current by ten.

Fix: the log fit only starts a second fit that minimizes the error of the efficiency
V I / P at every held point, in percentage points, over the same four coefficients of a
band. With fit powers -14, -9 and -4 dBm, which span the pce_min_pct range and leave
-10 dBm out, the held points of the grid above lay within 1 point inside -14 to -4 dBm,
and the current at -10 dBm and 0.9 V came out 23.10 uA against 23.04 uA held. The
coefficients lose their plain meaning (R_o rises with power at tt), so the model stands
for the rectifier only inside the fitted range; outside it the pdr sweep extrapolates and
records the result.

The grid is from `signoff sim signoff/rectifier.toml held --corner tt` at
pin_dbm -16 to 0 in steps of 2, vstore 0.8 and 1.0, both bands.
