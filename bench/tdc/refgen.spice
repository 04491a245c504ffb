* Reference edge generator of the tdc_sweep bench

* State sits on 1 pF nodes charged by behavioural currents, so that the
* time-step control sees it (1 G to VSS keeps the operating point regular).
* A latch settles to its input, or holds its nearer rail, with a 40 ps time
* constant.
.func rg_sg(x) {1/(1+exp(-max(min(x/0.03,40),-40)))}
.func rg_b(x) {min(max(x,0),1)}
.func rg_latch(x, set, rst) {rg_b(max(set, rg_sg(x-0.5)))*(1-rg_b(rst)) - x}

* The counter that steps the edge program. The master takes the slave's
* count plus one while clkm is high and the slave takes the master while clks
* is high. The two clocks never overlap, so the count moves once as a pulse of
* the current train ends, however slow its edges. The master counts on from
* the slave's nearest whole number, so a step left short is not carried on.
.subckt tdc_counter clkm clks stop s VSS
.param ck={1p/40p}
Bm VSS m I = {ck*((1-v(stop,VSS))*v(clkm,VSS)*(floor(v(s,VSS)+0.5)+1-v(m,VSS)) - v(stop,VSS)*v(m,VSS))}
Cm m VSS 1p
Rm m VSS 1G
Bs VSS s I = {ck*((1-v(stop,VSS))*v(clks,VSS)*(v(m,VSS)-v(s,VSS)) - v(stop,VSS)*v(s,VSS))}
Cs s VSS 1p
Rs s VSS 1G
.ends tdc_counter

* Reset release: rst_n rises with the first rise of ph2 after en (armed while
* ph1 and ph2 are low), a quarter cycle from the rises of ph0 and ph4, and
* stays high.
.subckt tdc_rstgen ph1 ph2 ini en rst_n VSS vdd=1.8
.param ck={1p/40p}
Bn1 n1 VSS V = {min(max(v(ph1,VSS)/vdd,0),1)}
Bn2 n2 VSS V = {min(max(v(ph2,VSS)/vdd,0),1)}
Ba VSS a I = {ck*rg_latch(v(a,VSS), rg_sg(0.15-v(n1,VSS))*rg_sg(0.15-v(n2,VSS))*v(en,VSS), v(ini,VSS))}
Ca a VSS 1p
Ra a VSS 1G
Baa aa VSS V = {rg_sg(v(a,VSS)-0.75)}
Bh VSS h I = {ck*rg_latch(v(h,VSS), rg_sg(v(aa,VSS)*v(n2,VSS)-0.8), v(ini,VSS))}
Ch h VSS 1p
Rh h VSS 1G
Bo rst_n VSS V = {vdd*max(v(aa,VSS)*v(n2,VSS), v(h,VSS))}
.ends tdc_rstgen

* Latch: set while en and in/vdd are above 0.8, cleared by rst
.subckt tdc_latch en in rst h VSS vdd=1.8
.param ck={1p/40p}
Bh VSS h I = {ck*rg_latch(v(h,VSS), rg_sg(v(en,VSS)*v(in,VSS)/vdd-0.8), v(rst,VSS))}
Ch h VSS 1p
Rh h VSS 1G
.ends tdc_latch
