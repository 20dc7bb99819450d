* written by harvester/network.py (make synthesis) from harvester/chip_impedance.json
* order balun-first, match elements C L C L
* chip at 0.915 GHz: 253.4 -836.2j ohm
* chip at 2.45 GHz: 47.3 -350.5j ohm
.subckt application PORT RFP RFN freq=915e6
Lpri PORT lpri_q 3.854e-09
Rpriq lpri_q 0 {6.2831853*freq*3.854e-09/10}
Lsec sp lsec_q 1.229e-07
Rsecq lsec_q sn {6.2831853*freq*1.229e-07/10}
Cs1p sp m1p 4.311e-13
Cs1n sn m1n 4.311e-13
Lh1 m1p lh1_q 1.082e-07
Rh1q lh1_q m1n {6.2831853*freq*1.082e-07/10}
Cs2p m1p RFP 5.339e-13
Cs2n m1n RFN 5.339e-13
Lh2 RFP lh2_q 7.877e-08
Rh2q lh2_q RFN {6.2831853*freq*7.877e-08/10}
Rbiasp RFP 0 1e+06
Rbiasn RFN 0 1e+06
Rbiasm1n m1n 0 1e+06
Rbiasm1p m1p 0 1e+06
Rbiassn sn 0 1e+06
Rbiassp sp 0 1e+06
Kbalun Lpri Lsec 0.8
.ends application
