* blocks: code register arrival skew at the fine carry (${title})
.include ${header}
.include ${netlist}
.include ${stdcells}

Vdd vdd 0 ${vdd}

* reference: a CMOS input with 2 ns edges, 50 ohm source, through the reference buffer
Vref ref_src 0 PULSE(0 ${vdd} ${t_ref} 2n 2n ${ref_high} ${ref_period})
Rref ref_src ref_in 50
Cwref_in ref_in 0 4f
Xref ref_in ref_clk vdd 0 refbuf
Cwref ref_clk 0 30f

* the logic's next code: one buf_2 a bit through 100 um of wire; fine 511, 512, 511
Vlow dlow 0 PWL(${low})
Vhigh dhigh 0 PWL(${high})
${drivers}

Xcr ref_clk band_d0 band_d1 band_d2 band_d3 band_d4 fine_d0 fine_d1 fine_d2 fine_d3 fine_d4
+ fine_d5 fine_d6 fine_d7 fine_d8 fine_d9 band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vdd 0 codereg

* the next stage: the DCO's code inputs, its ring held stopped
Xdco 0 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran ${tmax} ${tstop} 0 ${tmax}
wrdata ${data} v(ref_clk) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
.endc
.end
