* blocks: ring DCO at stepped codes (${title})
.include ${header}
.include ${netlist}

* supply, the fabric's own (stepped for the supply sensitivity)
Vdd vdd 0 ${supply}

* enable from the power-on reset, 150 um of wire
Ven en_src 0 ${enable}
Ren en_src en 2k
Cen en 0 30f

* code inputs from the code register: 2 kohm output, 100 um wires
${codes}

* the ring and its taps; each tap drives one sampler and the predivider's input
* or its dummy (5.1 fF), ph0 the quadrature divider's clock input besides
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco
Cph0 ph0 0 10.7f
Cph1 ph1 0 5.1f
Cph2 ph2 0 5.1f
Cph3 ph3 0 5.1f
Cph4 ph4 0 5.1f
Cph5 ph5 0 5.1f
Cph6 ph6 0 5.1f
Cph7 ph7 0 5.1f

.options method=trap reltol=${reltol} trtol=${trtol} abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran ${tmax} ${tstop} 0 ${tmax}
wrdata ${data} v(ph0) v(ph4)
rusage totiter
.endc
.end
