Clamp OTA with a short mirror has a systematic offset
=====================================================

With a 2u/2u mirror the OTA's gain was 35 and its input offset 10 mV, which is 30 mV
at VSTORE. The mirror's diode sat at 0.15 V against an output near 0.45 V.

Fix: a 1u/8u mirror raises the diode voltage and the gain (60), and cuts the offset
to about 4 mV.
