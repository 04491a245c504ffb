* troughtrack loop bench, DCO measurement: @TITLE@
* The DCO alone with its taps' loads, its codes stepped by PWL in one long
* transient: each code is held @DWELL@ and its frequency taken from the ph0
* edges after @SETTLE@. Placeholders @NAME@ are filled by bench/loop/closedloop.py.

* ---- Include ----------------------------------------------------------------
@INCLUDES@

* ---- Options ----------------------------------------------------------------
* chgtol 0.1 pC (default 0.01 pC): the charge floor of the truncation test.
* Without it the lightly loaded tap outputs and sampler nodes (a few to 40 fC)
* held the step at 20-30 ps and rejected one step in four at ff_cold; the ring
* nodes (about 0.45 pC) keep their charge-relative test. 43 % less time at
* tt and ff_cold (80 ns slices of the whole deck).
.options method=trap chgtol=1e-13

* ---- Parameters -------------------------------------------------------------
.param loop_vdd=@VDD@
.param behav_vdd=@VDD@

* ---- Sources ----------------------------------------------------------------
VDD VDD 0 {loop_vdd}
VSS VSS 0 0
Ven en 0 PWL(0 0 1n 0 1.1n {loop_vdd})
@CODE_SOURCES@

* ---- DUT --------------------------------------------------------------------
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VDD VSS dco
@LOADS@

* ---- Measures ---------------------------------------------------------------
* Frequencies come from the written ph0 edges, one a held code.

* ---- Control ----------------------------------------------------------------
.control
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present (only in
* the behavioural DCO, which places its own edges)
set xtrtol=7
save v(ph0)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata @WAVE@ v(ph0)
.endc
.end
