# Dual-band RF energy-harvesting front end in IHP SG13G2

This IP converts RF power at 915 MHz or 2.45 GHz, taken from a 50 ohm antenna port, into charge on a storage node (VSTORE) that powers a battery-less sensor microcontroller. An off-chip transformer balun (coupling 0.8) and a dual-band two-section LC match, both with inductors of Q 10, drive a four-stage cross-coupled differential-drive (CCDD) rectifier on the chip. Each rectifier switch takes its gate offset from the RF swing itself (threshold self-compensation), so the offset collapses with no RF and the rectifier leaks only nanoamperes at rest. A shunt clamp holds VSTORE at 1.2 V, a hysteretic comparator flags power good, and a self-biased MOS-only reference with three trim pins sets both thresholds through one rhigh divider.

```
 antenna 50R -> [balun k=0.8] -> [differential two-section match] =RFP/RFN=> [rectifier] --> VSTORE --+--> microcontroller
                  (off chip, inductor Q 10; RF pads 80 fF each)                              |    +--> reservoir 1-100 uF
                                                                                             |
   TRIM[2:0] -> [reference] --VREF,PBIAS,READY--> [clamp: 5T OTA + NMOS shunt on VSHUNT] <--TCLAMP--+
                     |                                                                   [divider, rhigh]
                     +------VREF,PBIAS,READY---> [detector: comparator, Schmitt, tap switch] <--TRISE,TFALL--+--> PGOOD
```

## Results

Every figure below comes from `signoff run signoff/harvester.toml` on this commit, which is the run that `make check` (and so CI) makes, on the schematic netlists with estimated wire loads. Corners: tt (1.2 V, 27 C), slow_cold (ss, 0.9 V, 0 C, wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). Rows marked pending are listed in `signoff/pending` with their reason.

RESULTS_TABLE

The power terms at -10 dBm and tt add up as P_OUT,DC = P_IN,AC - P_LOSS,IMN - P_LOSS,REC:

POWER_TABLE

The datasheet (`doc/datasheet.rst`) gives the pins, the application network and the plots. `doc/design_review.rst` keeps the review's findings with the runs that cover them, and `doc/failures/` the design failures met while building, each with its cause and fix.

## Setting up

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off command installed on the design machines (`signoff help`). `signoff` is not part of this repository: it runs the benches at every corner and judges each figure against the locked limits in `signoff/harvester.limits.toml`. Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) come from `requirements.txt`.

On a fresh machine, the whole chain at the typical corner (netlists from the schematics, then the rf bench at 915 MHz and 2.45 GHz) runs with

    python3 -m pip install -r requirements.txt && make typical

and the tests, the project's test command that `.ci/run` calls, run with

    make check

`make check` builds the netlists, runs the Python tests, then `signoff run` whole on each configuration in `signoff/`, and prints the pending list. Other targets: `make bench-NAME CORNER=tt` runs one bench at one corner, `make synthesis` measures the chip impedance from held rf runs and re-optimises the balun and match, `make split` prints the network's loss split from an .ac run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics with their symbols: rectifier, reference, divider, detector, clamp |
| `spice/` | hand-written levels above them: `harvester` (top level, joins VSHUNT to VSTORE, RF pad estimate) and `application` (off-chip balun and match, written by the synthesis) |
| `benches/` | ngspice decks: rf (run through the trim search), leak, stab |
| `harvester/` | Python: port measurement (`port`), network synthesis and loss split (`network`, `split`), trim search (`trim`), command benches (`bench`), CPU and plot helpers |
| `signoff/` | the configuration, the locked limits copy, `pending` |
| `tests/` | pytest tests, `cases/` (synthetic runs, with their generator), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, failure notes, plots |

## CPU time

CPU seconds of each bench, read from the ngspice logs of the run above by `python3 -m harvester.cpu` (one thread per run):

CPU_TABLE

## Sign-off

`signoff run` ends with one verdict line. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`; it is not a sign-off. Only SIGNOFF PASS is signed off.
