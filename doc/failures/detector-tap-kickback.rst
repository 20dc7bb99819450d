PGOOD double edge in one mismatch sample
========================================

With the pg bench's edge count in place, the second draw of samples (``--seed 2``) gave
PGOOD two rises and two falls at tt, 0 C, sample 20007: PGOOD rose, fell 0.5 us later and
rose again. Each time the tap switch changes over it kicks the comparator's input about
3 mV below VREF for about 1 us, and in that sample the Schmitt output had only reached
0.55 V, so the stage turned back.

After the detector gained its READY-held second stage and the 20 fF routing estimate on
the Schmitt output, the same draw (``signoff sim signoff/harvester.toml pg --corner tt
--at temp=0 --seed 2``) gives one rise and one fall in all 20 samples. The kick itself was
not measured again, so the margin against it is not known.
