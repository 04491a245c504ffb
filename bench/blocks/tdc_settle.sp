* blocks: TDC word settling after the reference edge (${title})
.include ${header}
.include ${netlist}

Vdd vdd 0 ${vdd}

* reference: a CMOS input with 2 ns edges, 50 ohm source, through the reference buffer
Vref ref_src 0 PULSE(0 ${vdd} ${t_ref} 2n 2n ${ref_high} ${ref_period})
Rref ref_src ref_in 50
Cwref_in ref_in 0 4f
Xref ref_in ref_clk vdd 0 refbuf
Cwref ref_clk 0 30f

* power-on reset release into the ring enable and the predivider clear, 150 um
Vpor por_src 0 PWL(0 0 ${t_en} 0 ${t_en_edge} ${vdd})
Rpor por_src por_n 2k
Cwpor por_n 0 30f

* code inputs from the code register: 2 kohm output, 100 um wires
${codes}

Xdco por_n band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco
Xpre ph0 ph4 por_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 vdd 0 prediv
Xtdc ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd 0 tdc

* the quadrature divider's clock input on ph0
Cquad ph0 0 5.6f
* counter bits, 15 um; sampler outputs to the logic, 100 um and one flop input
Cwa0 a0 0 2f
Cwa1 a1 0 2f
Cwa2 a2 0 2f
Cwa3 a3 0 2f
Cwa4 a4 0 2f
Cwa5 a5 0 2f
Cwb0 b0 0 2f
Cwb1 b1 0 2f
Cwb2 b2 0 2f
Cwb3 b3 0 2f
Cwb4 b4 0 2f
Cwb5 b5 0 2f
${q_loads}

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
tran ${tmax} ${tstop} 0 ${tmax}
wrdata ${data} v(ref_clk) ${q_vectors}
.endc
.end
