* blocks: quadrature divider at 640 MHz in, 160 MHz out, with charge kicks (${title})
.include ${header}
.include ${netlist}

Vdd vdd 0 ${vdd}

* the clock: a ring tap inverter (6 inv_u, on its own supply) into the tap wire and the samplers' load
Vddt vddt 0 ${vdd}
Vdrv drv 0 PULSE(${vdd} 0 ${t_clk} 30p 30p ${half} ${period})
XTP clk drv vddt vddt sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6
XTN clk drv 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6
Ctap clk 0 20.1f

* enable from the logic and reset release from the power-on reset, each through its wire
Ven en_src 0 ${vdd}
Ren en_src en 2k
Cen en 0 20f
Vrst rst_src 0 PWL(0 0 0.2n 0 0.25n ${vdd})
Rrst rst_src rst_n 2k
Crst rst_n 0 30f

Xq ${ports} quad
Cli i 0 0.5p
Clq q 0 0.5p

* kicks: triangular current pulses into the divider's nodes
${kicks}

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
tran ${tmax} ${tstop} 0 ${tmax}
${output}
.endc
.end
