Network synthesized on a guessed chip impedance
================================================

The first balun and match were synthesized on a 5.4 kohm and 100 fF estimate. Against
the real rectifier they lost 6.5 dB at 915 MHz and only 9 uW reached the chip at
2.45 GHz, because the rectifier's input resistance falls by a factor of three between
low drive and its operating point.

Fix: the synthesis takes the chip impedance from the held phase of rf runs at tt
(make synthesis), and was rerun once the rectifier's gate bias settled.
