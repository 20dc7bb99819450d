Dual-band RF energy-harvesting front end
========================================

The front end takes RF power at 915 MHz or 2.45 GHz from a 50 ohm antenna and charges a
storage node, VSTORE, that supplies a battery-less sensor microcontroller. It is built
in IHP SG13G2 with sg13_lv MOS, cap_cmim, rppd and rhigh. An off-chip transformer balun
and a dual-band match drive a four-stage CCDD rectifier whose switch gates are offset by
the RF swing itself. A shunt clamp holds VSTORE at 1.2 V, a hysteretic comparator
asserts PGOOD at 1.01 V, and a self-biased MOS-only reference with three trim pins sets
both thresholds through one rhigh divider.

Every figure in this document is from simulation and names its source: extraction,
schematic or model. The rectifier (with its coupling capacitors) and the clamp are drawn in
KLayout, and the rows of the characteristics tables simulate their extracted netlists
(capacitance only) with the schematics of the reference, divider and detector, which carry
the kit's junction areas and estimated wire loads. The sign-off command words a row "on
the schematic" whenever any cell of its bench is a schematic, so the status column reads so
for rows whose rectifier and clamp are extracted; the source column of the electrical
table says which netlists each figure comes from. Model figures are those of the
Verilog-A model of the rectifier (see Model), fitted at each corner to held runs on the
extracted rectifier.

The IP holds no digital logic: the trim pins are strapped on the board and the detector is
a continuous-time comparator, so no logic bench, reset test or place-and-route flow applies.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFP, RFN
     - input
     - differential RF input from the balun and match; DC level set by the application
       (1 Mohm to ground on each pin)
   * - VSTORE
     - supply, output
     - storage node, 0.9 to 1.32 V in operation; needs an external reservoir of 1 to
       100 uF
   * - VSS
     - ground
     - ground and substrate
   * - TRIM2, TRIM1, TRIM0
     - input
     - reference trim, strapped to VSTORE (1) or VSS (0) on the board, one code per
       production lot; TRIM2 is the most significant bit
   * - PGOOD
     - output
     - power good, CMOS on VSTORE; high above the rising threshold until VSTORE falls
       below the falling threshold, and low while the reference is not valid (READY low)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - carrier
     - 915 MHz or 2.45 GHz, continuous wave, at the 50 ohm antenna port
   * - available input power
     - -10 dBm is the characterized point on transistors, -6 dBm the overdrive of
       the clamp_6dbm row, and -20 to 0 dBm is swept on the model
   * - VSTORE
     - 0.9 to 1.32 V (the specification's rows at 2.45 GHz hold 0.7 V into 50 kohm)
   * - reservoir on VSTORE
     - 1 to 100 uF (the clamp loop's phase margin is shown over this range)
   * - temperature
     - 0 to 70 C
   * - process
     - the kit's tt, ss and ff MOS corners, with the trim code of the lot
   * - board
     - the application network below, built with the element values given

Operation
---------

VSTORE charges from 0 V through the rectifier alone. Nothing acts on it until the
reference is valid. The reference's start-up pulls PBIAS down until the core carries
current and VREF is up, and READY rises only when the start-up has released, VSTORE stands
above a replica of the VREF branch's headroom, VREF passes the ready chain's pair, and a
1 pF capacitor has been charged by a quarter of the core current, so a core still coming
up holds READY back. While READY is low the clamp's shunt gate is held at VSS and the
detector's second stage reads "below", so PGOOD and the tap switch stay low. On ramps from
0 V in 1 ms, 10 ms and 1 s, READY rises between 0.65 and 1.01 V of VSTORE with VREF within
2.3 % of its final value, and PGOOD stays under 43 mV below 0.9 V and the shunt under 25 nA
below 1.1 V (``signoff sim signoff/harvester.toml startup --at temp=0,70``, every corner at 0
and 70 C, on the sources of commit 9c53168). On a 1 s ramp VREF is within 2 % of
its final value from 0.65 V (typical, 0.70 V at slow_cold). PGOOD rises when VSTORE crosses
2.5 VREF (1.01 V after trim) and falls at 18/19 of that level, at or above 0.92 V over
mismatch and temperature; the clamp sinks the excess above 3 VREF (1.21 V). A load on
VSTORE must stay off until PGOOD rises. With 50 kohm on VSTORE from 0 V at -10 dBm, VSTORE
settles near or below the rising threshold, and PGOOD may never rise. With the load
switched on by PGOOD, VSTORE can settle below the falling threshold, so that PGOOD cycles
and the load runs in bursts. At 915 MHz and -10 dBm this fails at fast_hot.

The trim code for a lot is the one whose VREF, on that lot's process at 27 C, puts the
rising threshold nearest 1.01 V. The simulated corners trim to code 4 (tt), 3 (ss) and
5 (ff). The target lies 10 mV above 1.00 V because with a target of 1.00 V the ff process
took code 4, and the falling threshold at fast_hot, 0 C came within 8 mV of the 0.9 V
storage floor. Each code step moves VREF by 8.7 to 11.3 mV (27 C, nominal models of the
three corners), and at a fixed code the three corners lie within 17 mV of VREF. The reference
biases each 1u/4u tail unit with 22 nA at tt; the current falls to 13 nA at ss, 0 C and
rises to 32 nA at ff, 70 C, because the core current carries the process and temperature
terms that keep VREF flat.

Characteristics
---------------

.. generated by python3 -m harvester.results: electrical

From `signoff run signoff/harvester.toml` (signoff 1.6c, verdict PASS, 2026-12-24 21:21 UTC, sources of commit 059cbf8), and the shunt capacity from `signoff run signoff/clamp.toml` (signoff 1.6c, verdict PASS, 2026-12-24 20:44 UTC, sources of commit 059cbf8) of the same `make check`.

The rf figures are at -10 dBm into 50 kohm. Where a corner has several runs (mismatch samples, temperatures, reservoirs or loads), its cell gives the least and the greatest value and the number of runs. The source is extraction where the figure's bench simulates the rectifier or the clamp from its extracted layout, the other cells from their schematics, and schematic where every cell of the bench is a schematic. A model figure is the Verilog-A model's alone, and the model error compares it with the transistors. A row that the specification sets at tt alone reads not run at the other corners, as does a bench that the run did not hold, and a corner whose runs printed no value reads not measured.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - DC output, storage drift at VSTORE 0.9 V, 915 MHz
     - 11.59
     - 8.422
     - 6.820
     - mV
     - extraction
   * - DC output, storage drift at VSTORE 0.7 V, 2.45 GHz
     - 9.419
     - 5.447
     - 10.89
     - mV
     - extraction
   * - S11, 915 MHz
     - -12.21
     - -13.12
     - -11.27
     - dB
     - extraction
   * - S11, 2.45 GHz
     - -11.86
     - -11.02
     - -12.74
     - dB
     - extraction
   * - efficiency, 915 MHz
     - 19.83
     - 18.91
     - 18.32
     - %
     - extraction
   * - efficiency, 2.45 GHz
     - 15.64
     - 13.25
     - 16.55
     - %
     - extraction
   * - P_OUT,DC, 915 MHz
     - 19.78
     - 18.89
     - 18.28
     - uW
     - extraction
   * - P_OUT,DC, 2.45 GHz
     - 15.58
     - 13.20
     - 16.48
     - uW
     - extraction
   * - leakage, no RF, VSTORE held at 1.0 V, 70 C
     - 7.563
     - 0.9714
     - 37.13
     - nA
     - extraction
   * - quiescent current from 1.2 V
     - 321.8
     - not run
     - not run
     - nA
     - extraction
   * - PGOOD rising threshold, 0 and 70 C, mismatch
     - 0.9819 to 1.031 (40 runs)
     - 0.9806 to 1.028 (40 runs)
     - 0.9864 to 1.034 (40 runs)
     - V
     - extraction
   * - PGOOD falling threshold, 0 and 70 C, mismatch
     - 0.9242 to 0.9718 (40 runs)
     - 0.9206 to 0.9677 (40 runs)
     - 0.9298 to 0.9754 (40 runs)
     - V
     - extraction
   * - PGOOD hysteresis, 0 and 70 C, mismatch
     - 57.18 to 59.74 (40 runs)
     - 58.66 to 61.49 (40 runs)
     - 56.04 to 58.94 (40 runs)
     - mV
     - extraction
   * - clamp setpoint, shunt sinking 10 uA, 0 and 70 C, mismatch
     - 1.181 to 1.240 (40 runs)
     - 1.179 to 1.236 (40 runs)
     - 1.187 to 1.244 (40 runs)
     - V
     - extraction
   * - shunt capacity, VSTORE held at 1.32 V
     - 857.0
     - 782.9
     - 874.0
     - uA
     - extraction
   * - clamp loop phase margin, 1 to 100 uF, 1 to 100 uA
     - 72.75 to 93.39 (4 runs)
     - 62.93 to 91.53 (4 runs)
     - 79.38 to 106.4 (4 runs)
     - deg
     - extraction
   * - clamp loop phase margin, 1 to 100 uF, 150 and 250 uA (0 dBm excess)
     - 63.80 to 89.87 (4 runs)
     - 57.09 to 89.69 (4 runs)
     - 72.50 to 89.99 (4 runs)
     - deg
     - extraction
   * - start-up level, reference within 2 %, 1 s ramp from 0 V
     - 0.6452
     - 0.6994
     - 0.5764
     - V
     - extraction
   * - VSTORE where READY rises, ramps from 0 V in 1 ms, 10 ms and 1 s
     - 0.7278 to 0.7625 (3 runs)
     - 0.8156 to 1.007 (3 runs)
     - 0.6523 to 0.7349 (3 runs)
     - V
     - extraction
   * - VREF where READY rises, same ramps
     - 0.4003 to 0.4028 (3 runs)
     - 0.3988 to 0.4011 (3 runs)
     - 0.4060 to 0.4073 (3 runs)
     - V
     - extraction
   * - PGOOD's highest level while VSTORE is under 0.9 V, same ramps
     - 0.0007840 to 0.02973 (3 runs)
     - 0.0002307 to 0.003407 (3 runs)
     - 0.01526 to 0.04212 (3 runs)
     - V
     - extraction
   * - shunt's largest current while VSTORE is under 1.1 V, same ramps
     - 0.0006742 to 0.0008320 (3 runs)
     - 0.0003368 to 0.0008168 (3 runs)
     - 0.02233 to 0.02356 (3 runs)
     - uA
     - extraction
   * - trim code
     - 4
     - 3
     - 5
     -  
     - schematic
   * - largest gate-source voltage of a rectifier device, -6 dBm, VSTORE 1.32 V
     - 0.7862
     - 0.8595
     - 0.6904
     - V
     - extraction
   * - largest gate-drain voltage of a rectifier device, -6 dBm, VSTORE 1.32 V
     - 0.8234
     - 0.9111
     - 0.7277
     - V
     - extraction
   * - largest drain-source voltage of a rectifier device, -6 dBm, VSTORE 1.32 V
     - 0.8234
     - 0.9111
     - 0.7277
     - V
     - extraction
   * - efficiency on transistors in the model bench, 915 MHz
     - 19.83
     - 18.91
     - 18.32
     - %
     - extraction
   * - efficiency of the model, 915 MHz
     - 20.76
     - 19.49
     - 18.37
     - %
     - model
   * - model error in efficiency, 915 MHz
     - 0.9292
     - 0.5785
     - 0.04780
     - pp
     - model and extraction
   * - least model efficiency, -14 to -4 dBm, 915 MHz, VSTORE held at 1.0 V
     - 7.059
     - 3.674
     - 3.020
     - %
     - model
   * - model current into VSTORE held at 0.9 V, 915 MHz
     - 23.10
     - 21.75
     - 20.87
     - uA
     - model

.. end of electrical

The table below is filled from the sign-off run listed in the README, which names the
run; the rows and limits are the specification's, the worst value and where it occurred
are the run's.

.. generated by python3 -m harvester.results: characteristics

From `signoff run signoff/harvester.toml` (signoff 1.6c, verdict PASS, 2026-12-24 21:21 UTC, sources of commit 059cbf8).

.. list-table::
   :header-rows: 1

   * - Name
     - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - main_tt
     - whole chain at typical: storage drift at 0.9 V, -10 dBm, 915 MHz, 50 kohm
     - at least 0
     - 11.589
     - mV
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 11.589
     - 11.589
     - met on the schematic
   * - out_915
     - DC output at least 0.9 V into 50 kohm, -10 dBm, 915 MHz (storage drift not negative)
     - at least 0
     - 6.8195
     - mV
     - fast_hot freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 6.8195
     - 11.589
     - met on the schematic
   * - out_2450
     - DC output at least 0.7 V into 50 kohm, -10 dBm, 2.45 GHz (storage drift not negative)
     - at least 0
     - 5.447
     - mV
     - slow_cold freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 5.447
     - 10.894
     - met on the schematic
   * - s11_915
     - large-signal S11 at the 50 ohm port, -10 dBm, 915 MHz
     - at most -6
     - -11.268
     - dB
     - fast_hot freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - -13.116
     - -11.268
     - met on the schematic
   * - s11_2450
     - large-signal S11 at the 50 ohm port, -10 dBm, 2.45 GHz
     - at most -6
     - -11.021
     - dB
     - slow_cold freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - -12.743
     - -11.021
     - met on the schematic
   * - clamp_6dbm
     - clamp holds the storage node at or below 1.32 V, -6 dBm, 915 MHz, 50 kohm (drift not positive)
     - at most 0
     - -634.87
     - mV
     - slow_cold freq=915000000.0 pin_dbm=-6 rload=50000.0 vstore=1.32
     - -739.35
     - -634.87
     - met on the schematic
   * - leakage_70c
     - rectifier and clamp shunt leakage, no RF, storage held at 1.0 V, 70 C
     - at most 150
     - 37.135
     - nA
     - fast_hot temp=70 vstore=1.0
     - 0.97139
     - 37.135
     - met on the schematic
   * - pg_rise
     - power-good rising threshold after trim (code chosen at 27 C per process corner), schematic
     - at least 0.925, at most 1.075
     - 1.034
     - V
     - fast_hot temp=70 sample 20
     - 0.98062
     - 1.034
     - met on the schematic
   * - clamp_setpoint
     - clamp setpoint over mismatch and temperature, shunt sinking 10 uA beside 50 kohm
     - at least 1.1, at most 1.32
     - 1.2438
     - V
     - fast_hot ishunt=1e-05 temp=70 sample 1
     - 1.1789
     - 1.2438
     - met on the schematic
   * - quiescent
     - reference, divider, detector and clamp amplifier current from 1.2 V, schematic
     - at most 400
     - 321.83
     - nA
     - tt vdd=1.2
     - 321.83
     - 321.83
     - met on the schematic
   * - clamp_phase_margin
     - clamp loop phase margin, external reservoir 1 to 100 uF, shunt sinking 1 to 100 uA
     - at least 45
     - 62.932
     - deg
     - slow_cold cext=1e-06 ishunt=0.0001
     - 62.932
     - 106.36
     - met on the schematic
   * - ref_startup
     - storage level at which the reference is within 2% of its forced-start value, 1 s ramp from 0 V
     - at most 0.9
     - 0.69944
     - V
     - slow_cold tramp=1.0
     - 0.57637
     - 0.69944
     - met on the schematic
   * - model_agreement
     - Verilog-A efficiency against transistors, -10 dBm, 915 MHz
     - at most 3
     - 0.9292
     - pp
     - tt
     - 0.0478
     - 0.9292
     - met on the schematic
   * - pdr_model
     - efficiency at least 15% from -14 to -4 dBm, 915 MHz, storage held at 1.0 V (model)
     - at least 15
     - 3.02
     - %
     - fast_hot
     - 3.02
     - 7.059
     - missed on the schematic (stretch)
   * - out_915_1v1
     - DC output reaches 1.1 V into 50 kohm, -10 dBm, 915 MHz, typical after extraction
     - at least 0
     - -7.6902
     - mV
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=1.1
     - -7.6902
     - -7.6902
     - missed on the schematic (stretch)
   * - pce_915
     - end-to-end efficiency P_OUT,DC / P_IN,AC, -10 dBm, 915 MHz, storage at 0.9 V
     - no limit
     - 19.83
     - %
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 18.319
     - 19.83
     - measured on the schematic (stretch)
   * - loss_imn_915
     - P_LOSS,IMN (reflection, match and balun), -10 dBm, 915 MHz
     - no limit
     - 63.17
     - uW
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 61.075
     - 65.498
     - measured on the schematic (stretch)
   * - loss_rec_915
     - P_LOSS,REC (chip), -10 dBm, 915 MHz
     - no limit
     - 16.799
     - uW
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 15.5
     - 20.42
     - measured on the schematic (stretch)
   * - pce_2450
     - end-to-end efficiency P_OUT,DC / P_IN,AC, -10 dBm, 2.45 GHz, storage at 0.7 V
     - no limit
     - 15.638
     - %
     - tt freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 13.252
     - 16.547
     - measured on the schematic (stretch)
   * - loss_imn_2450
     - P_LOSS,IMN (reflection, match and balun), -10 dBm, 2.45 GHz
     - no limit
     - 62.287
     - uW
     - tt freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 56.708
     - 68.646
     - measured on the schematic (stretch)
   * - loss_rec_2450
     - P_LOSS,REC (chip), -10 dBm, 2.45 GHz
     - no limit
     - 21.742
     - uW
     - tt freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 17.76
     - 26.417
     - measured on the schematic (stretch)
   * - c_in_915
     - differential input capacitance at RFP/RFN, pads included, -10 dBm, 915 MHz
     - at most 200
     - 193.2
     - fF
     - slow_cold freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 189.63
     - 193.2
     - met on the schematic
   * - c_in_2450
     - differential input capacitance at RFP/RFN, pads included, -10 dBm, 2.45 GHz
     - at most 200
     - 186.71
     - fF
     - slow_cold freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 178.77
     - 186.71
     - met on the schematic
   * - network_915
     - chip impedance at tt, 915 MHz, against the one the application network was synthesized for
     - at most 1
     - 0.29147
     - %
     - tt freq=915000000.0 pin_dbm=-10 rload=50000.0 vstore=0.9
     - 0.29147
     - 0.29147
     - met on the schematic
   * - network_2450
     - chip impedance at tt, 2.45 GHz, against the one the application network was synthesized for
     - at most 1
     - 0.36794
     - %
     - tt freq=2450000000.0 pin_dbm=-10 rload=50000.0 vstore=0.7
     - 0.36794
     - 0.36794
     - met on the schematic
   * - trim_table
     - committed trim code less the code that the search finds on the corner's nominal models at 27 C
     - at least 0, at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met on the schematic
   * - trim_code
     - trim code of the corner's process, inside the range with a code to spare at each end
     - at least 1, at most 6
     - 5
     -  
     - fast_hot
     - 3
     - 5
     - met on the schematic
   * - trim_step
     - largest step of the rising threshold between adjacent trim codes, nominal models at 27 C
     - at most 30
     - 28.9
     - mV
     - fast_hot
     - 27.98
     - 28.9
     - met on the schematic
   * - clamp_phase_margin_0dbm
     - clamp loop phase margin, external reservoir 1 to 100 uF, shunt sinking the 0 dBm excess (150 uA at 915 MHz, 250 uA at 2.45 GHz)
     - at least 45
     - 57.085
     - deg
     - slow_cold cext=1e-06 ishunt=0.00015
     - 57.085
     - 89.99
     - met on the schematic
   * - pg_fall
     - power-good falling threshold after trim at or above the storage floor, schematic
     - at least 0.9
     - 0.92065
     - V
     - slow_cold temp=0 sample 6
     - 0.92065
     - 0.97544
     - met on the schematic
   * - pg_single_rise
     - PGOOD rises through half of VSTORE exactly once on the ramp up and down
     - at least 1, at most 1
     - 1
     -  
     - tt temp=0 sample 1
     - 1
     - 1
     - met on the schematic
   * - pg_single_fall
     - PGOOD falls through half of VSTORE exactly once on the ramp up and down
     - at least 1, at most 1
     - 1
     -  
     - tt temp=0 sample 1
     - 1
     - 1
     - met on the schematic
   * - pgood_early
     - PGOOD's highest level while VSTORE is under 0.9 V, ramp from 0 V in 1 ms, 10 ms and 1 s
     - at most 0.1
     - 0.042124
     - V
     - fast_hot tramp=1.0
     - 0.00023065
     - 0.042124
     - met on the schematic
   * - shunt_early
     - clamp shunt's largest current while VSTORE is under 1.1 V, ramp from 0 V in 1 ms, 10 ms and 1 s
     - at most 1
     - 0.023565
     - uA
     - fast_hot tramp=1.0
     - 0.00033684
     - 0.023565
     - met on the schematic
   * - model_current
     - fitted model's current into VSTORE held at 0.9 V, -10 dBm, 915 MHz
     - at least 18
     - 23.102
     - uA
     - tt
     - 23.102
     - 23.102
     - met on the schematic

.. end of characteristics

The row clamp_6dbm shows the shunt's capacity, not the clamp's regulation. Its rf run
holds VSTORE at 1.32 V, where the held source supplies 758 to 869 uA to the shunt and
the 50 kohm load against the rectifier's tens of microamperes at -6 dBm, so once released
VSTORE falls by 635 to 739 mV into the bench's 100 pF (the rf runs at -6 dBm of the
sign-off run named above the table, at the three corners). The clamp's regulation under
overdrive is to be shown by a cold start on the rectifier's model with a real reservoir,
which is not built yet.

Power terms
-----------

The efficiency is the DC power that leaves the VSTORE pin into the load and the
reservoir, P_OUT,DC, over the power available at the 50 ohm port, P_IN,AC. The rf bench
splits the difference into the loss of the off-chip network and reflection,
P_LOSS,IMN = P_IN,AC less the power into the chip pins, and the loss of the chip,
P_LOSS,REC = the power into the pins less P_OUT,DC, so that
P_OUT,DC = P_IN,AC - P_LOSS,IMN - P_LOSS,REC holds exactly.

.. generated by python3 -m harvester.results: power

From the rf runs at -10 dBm, 50 kohm, of `signoff run signoff/harvester.toml` (signoff 1.6c, verdict PASS, 2026-12-24 21:21 UTC, sources of commit 059cbf8), at tt and from the least to the greatest value over tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Term
     - 915 MHz, VSTORE 0.9 V, tt
     - 915 MHz, VSTORE 0.9 V, corners
     - 2.45 GHz, VSTORE 0.7 V, tt
     - 2.45 GHz, VSTORE 0.7 V, corners
   * - P_IN,AC (uW)
     - 99.75
     - 99.75 to 99.89
     - 99.61
     - 99.61 to 99.61
   * - P_LOSS,IMN (uW)
     - 63.17
     - 61.08 to 65.50
     - 62.29
     - 56.71 to 68.65
   * - P_LOSS,REC (uW)
     - 16.80
     - 15.50 to 20.42
     - 21.74
     - 17.76 to 26.42
   * - P_OUT,DC (uW)
     - 19.78
     - 18.28 to 19.78
     - 15.58
     - 13.20 to 16.48
   * - efficiency (%)
     - 19.83
     - 18.32 to 19.83
     - 15.64
     - 13.25 to 16.55
   * - S11 (dB)
     - -12.21
     - -13.12 to -11.27
     - -11.86
     - -12.74 to -11.02
   * - held current (uA)
     - 4.767
     - 2.817 to 4.767
     - 9.962
     - 5.593 to 11.37
   * - storage drift (mV)
     - 11.59
     - 6.820 to 11.59
     - 9.419
     - 5.447 to 10.89
   * - differential pin capacitance (fF)
     - 191.0
     - 189.6 to 193.2
     - 182.7
     - 178.8 to 186.7

.. end of power

.. image:: plots/power_split.png

Model
-----

The Verilog-A module ``rectifier_model`` (``model/rectifier_model.va``, compiled by OpenVAF
with ``make model``) stands for the application network, the RF pads and the rectifier as
one current into VSTORE:

.. code-block:: text

   I(V) = max((V_oc - V) / R_o, -I_rev)
   V_oc = voc (P / 100 uW) ^ voc_exp        R_o = ro (P / 100 uW) ^ ro_exp

P is the available power at the antenna port, an instance parameter (``pin_dbm``) like the
carrier (``freq``), which selects the coefficients of its band. The instance reports the
power that it stands for (``p_in``), so its efficiency is P_OUT,DC / P_IN,AC as on the
transistors. The maximum has a smooth corner 1 nA wide.

The model bench fits the model at each corner. It makes twelve held runs on the extracted
rectifier, with the application network and pads ahead of it, one for each band, power
(-14, -9 and -4 dBm) and storage level (0.8 and 1.0 V), four at a time, and a rest run of
the leak deck for I_rev. The line through the two levels of each power starts a
least-squares fit of the four coefficients of each band to the efficiency V I / P of the
six points, in percentage points. It then runs the whole chain at -10 dBm, 915 MHz and
0.9 V twice with the rf deck's precharge and free run, once on transistors and once with
the model in the rectifier's place, and model_agreement holds the difference of the two
efficiencies. The comparison point lies between the fit powers and levels and is none of
them.

.. generated by python3 -m harvester.results: model

From the model bench of `signoff run signoff/harvester.toml` (signoff 1.6c, verdict PASS, 2026-12-24 21:21 UTC, sources of commit 059cbf8).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - V_oc at -10 dBm, 915 MHz
     - 4.433
     - 2.343
     - 1.807
     - V
     - model
   * - exponent of V_oc, 915 MHz
     - 1.362
     - 0.8289
     - 0.5818
     -  
     - model
   * - R_o at -10 dBm, 915 MHz
     - 1.529e+05
     - 6.633e+04
     - 4.345e+04
     - ohm
     - model
   * - exponent of R_o, 915 MHz
     - 0.5294
     - 0.06132
     - -0.09898
     -  
     - model
   * - V_oc at -10 dBm, 2.45 GHz
     - 4.403
     - 2.630
     - 1.735
     - V
     - model
   * - exponent of V_oc, 2.45 GHz
     - 1.610
     - 1.093
     - 0.6333
     -  
     - model
   * - R_o at -10 dBm, 2.45 GHz
     - 1.626e+05
     - 1.113e+05
     - 4.199e+04
     - ohm
     - model
   * - exponent of R_o, 2.45 GHz
     - 0.6715
     - 0.01084
     - -0.1161
     -  
     - model
   * - reverse current at rest, VSTORE 1.0 V (leak deck, rectifier pin)
     - 0.7927
     - 41.38
     - 28.91
     - nA
     - extraction
   * - largest fit residual in efficiency
     - 1.397
     - 2.399
     - 1.299
     - pp
     - model and extraction
   * - power of the least efficiency, -14 to -4 dBm
     - -14
     - -14
     - -14
     - dBm
     - model
   * - time to charge 1 uF from 0 V to 1.01 V, -10 dBm, 915 MHz, no load
     - 39.54
     - 37.42
     - 35.58
     - ms
     - model
   * - time to charge 1 uF from 0 V to 1.01 V, -10 dBm, 2.45 GHz, no load
     - 42.37
     - 53.91
     - 36.63
     - ms
     - model

.. end of model

The line is fitted between 0.8 and 1.0 V. Above 1.0 V the transistors' current falls
faster than the line, so the model overstates the current at 1.2 V (by about a third at
-10 dBm, tt) and should not be used above 1.2 V. Below -14 dBm the power laws are
extrapolated, and the rectifier there delivers a few microamperes at most. The time to
charge 1 uF is the model's alone, up to the trimmed rising threshold of 1.01 V, without
the housekeeping's 0.3 uA and without a load, since the microcontroller is held off
until PGOOD.

.. image:: plots/model_pin.png

.. image:: plots/model_iv.png

The first plot gives the model's efficiency and current into VSTORE held at 1.0 V against
the available power, with the fit runs at tt as transistor points. The second gives the
storage node's I(V) at -10 dBm at tt: the fitted line against held runs on the extracted
rectifier from 0.6 to 1.4 V (``make pdr-sweep``, which runs them beside the sweep).

Power sweep
~~~~~~~~~~~

``make pdr-sweep`` runs the model bench at every corner and records the fitted model from
-20 to 0 dBm in 1 dB steps at both bands into VSTORE held at 0.9, 1.0 and 1.2 V, in
``doc/pdr_sweep.csv`` (every point, with its status) and the summary below. A point whose
run gives no finite value is recorded as failed.

.. include:: pdr_sweep.rst

.. image:: plots/pdr_sweep.png

The stretch row pdr_model asks for at least 15 % from -14 to -4 dBm at 1.0 V. The model
misses it at the low end at every corner, because the rectifier's output collapses below
about -13 dBm (3 to 7 % at -14 dBm), and holds it from -12 dBm up at tt and from -11 dBm
up at slow_cold and fast_hot.

Absolute maximum ratings
------------------------

The rf bench prints the largest gate-source, gate-drain and drain-source voltage of any
rectifier device over its whole run, from the labelled nets of the extracted rectifier and
each device's terminals in the schematic (``harvester/ratings.py``). At the overdrive
point of the clamp_6dbm row (-6 dBm, 915 MHz, VSTORE held at 1.32 V then released into
50 kohm) the electrical table gives them at each corner. The largest value falls in the
first cycles after the precharged start, 26 to 30 mV above the settled hold, so the
figure is slightly pessimistic.

.. list-table::
   :header-rows: 1

   * - Rating of sg13_lv MOS
     - Value
     - Source
   * - drain-source voltage
     - 1.5 V
     - the kit's ngspice MOS corner library, section "Low Voltage (lv) MOS Transistors"
   * - gate-source voltage
     - 1.65 V at 125 C
     - SG13G2 Process Specification, sections 2.1 (NMOS) and 2.2 (PMOS)

Over the three corners the largest is 0.91 V (gate-drain and drain-source at slow_cold), 0.59 V under the drain-source rating. At tt the largest of the three rose from 0.82 V at -6 dBm to 0.89 V at -3 dBm and 0.96 V
at 0 dBm, about 23 mV a decibel, so no rating is reached up to 0 dBm. By that slope
1.5 V would be reached near +22 dBm, an extrapolation far beyond the simulated range,
given only as an order of magnitude (``signoff sim signoff/harvester.toml rf --corner tt
--at pin_dbm=-6,-3,0 --at vstore=1.32 --at freq=915e6 --at rload=50e3``, sources of
the rf deck and ratings code of commit e718eeb, run on 2026-12-23 before that commit).

Application network
-------------------

The balun (primary 3.85 nH, secondary 123 nH, coupling 0.8) comes first and a
differential two-section high-pass match follows it: 0.431 pF in each leg, 108 nH
across, 0.534 pF in each leg, 78.8 nH across the pins. Every inductor is taken with a Q
of 10. The values are the synthesis's output against the extracted chip's impedance from
the held phase of the rf runs at tt, pads included (``make synthesis``, which repeats
the measurement and the synthesis until the impedance moves by under 0.5 %; its last
round read 0.29 % at 915 MHz and 0.37 % at 2.45 GHz); they are in
``spice/application.spice``, which names its generator. The capacitors are small enough
that board parasitics will matter, so a board layout needs its own extraction before
these values are built.

The loss split of the network from an .ac run terminated in that impedance
(``make split``):

.. generated by python3 -m harvester.results: split

From an .ac run of spice/application.spice terminated in the chip impedance of harvester/chip_impedance.json.

.. list-table::
   :header-rows: 1

   * - Band
     - Balun (dB)
     - Match (dB)
     - Reflection (dB)
     - Total (dB)
     - Plan's budget (dB)
   * - 0.915 GHz
     - 1.47
     - 2.47
     - 0.28
     - 4.22
     - 1.5 / 1.0 / 0.5 = 3.0
   * - 2.450 GHz
     - 1.95
     - 1.97
     - 0.32
     - 4.23
     - 1.8 / 1.2 / 0.5 = 3.5

.. end of split

Against the extracted chip the network loses more than the plan's budget at both bands,
mostly in the match, whose Q-10 inductors resonate the larger input capacitance; the
excess stands in the pending list.

.. image:: plots/s11.png

The plot gives S11 at the 50 ohm port around each band from an .ac sweep of the
application network (``python3 -m harvester.plots s11``). At each band the chip is held
as the parallel R and C of its impedance at the band centre (3.01 kohm and 191 fF at
915 MHz, 2.65 kohm and 182 fF at 2.45 GHz), from the held phase of the rf runs at tt and
-10 dBm, and every inductor keeps the rf bench's series resistance of 2 pi f L / 10 at the
band centre. Away from the centre the curve therefore assumes that the chip's parallel R
and C stay fixed. S11 is -12.0 dB at 915 MHz and -11.5 dB at 2.45 GHz, and stays below
-10 dB from 892 to 961 MHz and from 2.40 to 2.94 GHz, with the upper band's dip near
2.63 GHz.

Layout
------

The rectifier and the clamp are drawn by one KLayout script, ``layout/core.py``, from the
kit's PCells, placed and wired by its own coordinates (``make layout``). The rectifier
is 180.0 um by 179.4 um: RFP and RFN enter on one side as a symmetric TopMetal pair, the
four stages sit in a row from VSS to VSTORE, each stage's A and B switches are
interdigitated finger by finger (ABBA) with their gate-bias devices beside them, each
stage's coupling capacitors are a common-centroid array of equal cap_cmim units, and the
stage-rail and VSTORE capacitors fill the rest. The clamp is 37.4 um by 31.7 um: the
OTA's input pair and mirror are common-centroid with dummies, and the shunt sits at the
VSHUNT edge. Every port and every inner net that a bench names is labelled on metal in
the top cell. Each cell has its own sign-off configuration (``signoff/rectifier.toml``,
``signoff/clamp.toml``) with DRC in the kit's deck, LVS against its schematic and one row
of the project's own on the cell alone; the README gives their results.

.. image:: plots/layout_rectifier.png

.. image:: plots/layout_clamp.png

Start-up
--------

.. image:: plots/startup.png

The power split, start-up and S11 plots are written by ``python3 -m harvester.plots`` from the
typical-corner runs of the sign-off run named in the README; the model plots by ``make
pdr-sweep``.
