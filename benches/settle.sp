settle: reference, divider, detector and clamp at the storage level of the run
.param vstore=0.9 code=3 core=0.15
.include benches/straps.spice
* a tight truncation-error bound, so ngspice follows the reference's start-up and READY edges
.option abstol=1e-14 trtol=0.1

vstore vstore 0 {vstore}

* housekeeping as the top level joins it
xstraps vstore 0 trim2 trim1 trim0 straps code={code}
xref vstore 0 trim2 trim1 trim0 vref pbias ready reference
xdivider vstore 0 tfall trise tclamp divider
xdetector vstore 0 vref trise tfall pbias ready pgood detector
xclamp vstore vstore 0 vref tclamp pbias ready clamp
cmcu pgood 0 5p

* reference forced on at both ends of its loop, start-up latch released
.ic v(xref.core)={core} v(xref.kick)=0 v(pbias)={vstore - 0.35}

.control
* only the last 20 us are kept: the state is read from the last point
tran 2u 3m 2.98m 2u
rusage time
set wr_singlescale
set wr_vecnames
wrdata state.data all
.endc
.end
