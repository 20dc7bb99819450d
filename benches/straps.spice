* trim straps of the board: each pin tied to VSTORE for a 1 of the code and to VSS for a 0,
* through 1 ohm, with 1 Tohm left on the other side so that one subcircuit serves every code
.subckt straps high low trim2 trim1 trim0 code=3
rup2 trim2 high {1 + 1e12*(1 - floor(code/4))}
rdown2 trim2 low {1 + 1e12*floor(code/4)}
rup1 trim1 high {1 + 1e12*(1 - floor(code/2) + 2*floor(code/4))}
rdown1 trim1 low {1 + 1e12*(floor(code/2) - 2*floor(code/4))}
rup0 trim0 high {1 + 1e12*(1 - code + 2*floor(code/2))}
rdown0 trim0 low {1 + 1e12*(code - 2*floor(code/2))}
.ends straps
