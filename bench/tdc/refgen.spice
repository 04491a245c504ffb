* Reference-edge generator of bench/tdc_sweep.py: behavioural, bench only.
*
* It places each ref edge on the ring's own phase crossings in the same run,
* so no edge depends on a prediction of the ring's phase:
*   boundary edges follow the selected phase's own rising edge, shifted by an
*     RC of 5 ps: sb = d5 (5 ps late) or 2 s0 - d5 (5 ps early, a linear
*     extrapolation); the deck forms sb, this block follows it, then holds;
*   sweep edges start a 0-100 % ramp of length tr a timer delay dly after the
*     selected phase crosses VDD/2.
* A counter of edges (tdc_cnt6, below) selects the phase and the kind of each
* edge; it steps at the rise of the clear, while ref is held low.
*
* State is held on 1 pF nodes (1 G to VSS keeps the operating point regular;
* the size lets the time-step control see them) charged by behavioural
* currents: latches (0..1 V) and timers (ns, 1 V/ns). rg_sg is a smooth step
* of width ~0.1 round 0 for logic levels, rg_t a sharp one (~0.02 ns) for a
* timer against its threshold. A latch x follows max(set, x > 0.5) * (1 - reset)
* with a 40 ps time constant: bistable, no state between. ini (1 at the start
* of the run) resets everything.
*   a   armed: set while the selected phase s0 is low
*   a2  armed and settled: set while a is set and s0 is still low, so an edge
*       is only ever followed or timed from a rise that began after both
*       latches had settled (if s0 rises first, a2 waits for the next cycle)
*   h   boundary edge latched high (ref holds after the phase falls again)
*   l1  sweep edge: the phase has crossed VDD/2; tm counts from then
*   r   sweep ramp, 1/tr a ns from tm = dly (+25 ps)
*   f   ref has reached 90 %; ht counts the hold time th from then
*   cl  clear: ref low for tclr (tc counts it); every other latch and timer
*       sees c, its logical form, so no reset starts before cl has latched
*
* Ports: s0 sb (V) ini en isS isB dly th tclr (0..1 logic / ns) ref cl VSS
* Parameters: vdd, tr (ramp 0-100 %, s)
.func rg_sg(x) {1/(1+exp(-max(min(x/0.03,40),-40)))}
.func rg_t(x) {1/(1+exp(-max(min(x/0.004,40),-40)))}
.func rg_b(x) {min(max(x,0),1)}
.func rg_latch(x, set, rst) {rg_b(max(set, rg_sg(x-0.5)))*(1-rg_b(rst)) - x}

.subckt tdc_refgen s0 sb ini en isS isB dly th tclr ref cl VSS vdd=1.8 tr=187.5p
.param ck={1p/40p}
Bn0 n0 VSS V = {min(max(v(s0,VSS)/vdd,0),1)}
Bnb nb VSS V = {min(max(v(sb,VSS)/vdd,0),1)}
Brs rs VSS V = {rg_b(v(c,VSS)+v(ini,VSS))}
* armed
Bg g VSS V = {rg_sg(0.15-v(n0,VSS))}
Ba VSS a I = {ck*rg_latch(v(a,VSS), v(g,VSS), v(rs,VSS)+1-rg_b(v(en,VSS)))}
Ca a VSS 1p
Ra a VSS 1G
Ba2 VSS a2 I = {ck*rg_latch(v(a2,VSS), rg_sg(v(a,VSS)-0.75)*v(g,VSS), v(rs,VSS)+1-rg_b(v(en,VSS)))}
Ca2 a2 VSS 1p
Ra2 a2 VSS 1G
Baa aa VSS V = {rg_sg(v(a2,VSS)-0.75)}
* boundary edge: follow sb, then hold
Bh VSS h I = {ck*rg_latch(v(h,VSS), rg_sg(v(aa,VSS)*rg_b(v(isB,VSS))*v(nb,VSS)-0.8), v(rs,VSS))}
Ch h VSS 1p
Rh h VSS 1G
* sweep edge: latch the crossing, time dly, ramp
Bl1 VSS l1 I = {ck*rg_latch(v(l1,VSS), rg_sg(v(aa,VSS)*rg_b(v(isS,VSS))*v(n0,VSS)-0.5), v(rs,VSS))}
Cl1 l1 VSS 1p
Rl1 l1 VSS 1G
Btm VSS tm I = {1p*1e9*rg_sg(v(l1,VSS)-0.5)*(1-v(rs,VSS)) - ck*v(rs,VSS)*v(tm,VSS)}
Ctm tm VSS 1p
Rtm tm VSS 1G
Br VSS r I = {1p/tr*rg_sg(v(l1,VSS)-0.5)*rg_t(v(tm,VSS)-v(dly,VSS)-0.025)*rg_sg(1.04-v(r,VSS))*(1-v(rs,VSS)) - ck*v(rs,VSS)*v(r,VSS)}
Cr r VSS 1p
Rr r VSS 1G
* the edge
Bref ref VSS V = {vdd*(1-v(c,VSS))*max(max(v(aa,VSS)*rg_b(v(isB,VSS))*v(nb,VSS), rg_b(v(h,VSS))), rg_b(v(r,VSS)))}
* hold, then clear
Bf VSS f I = {ck*rg_latch(v(f,VSS), rg_sg(v(ref,VSS)/vdd-0.8), v(rs,VSS))}
Cf f VSS 1p
Rf f VSS 1G
Bht VSS ht I = {1p*1e9*rg_sg(v(f,VSS)-0.5)*(1-v(rs,VSS)) - ck*v(rs,VSS)*v(ht,VSS)}
Cht ht VSS 1p
Rht ht VSS 1G
Bcl VSS cl I = {ck*rg_latch(v(cl,VSS), rg_t(v(ht,VSS)-v(th,VSS)), rg_t(v(tc,VSS)-v(tclr,VSS))+v(ini,VSS))}
Ccl cl VSS 1p
Rcl cl VSS 1G
Bc c VSS V = {rg_sg(v(cl,VSS)-0.85)}
Btc VSS tc I = {1p*1e9*rg_sg(v(cl,VSS)-0.5) - ck/5*rg_b(1-rg_sg(v(cl,VSS)-0.5)+v(ini,VSS))*v(tc,VSS)}
Ctc tc VSS 1p
Rtc tc VSS 1G
.ends tdc_refgen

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

* Edge counter: six bits, synchronous, stepped at the rise of c (the clear).
* Master m_k is transparent while c is low and settles to q_k xor t_k
* (t_k = q_0 ... q_(k-1)); slave q_k copies it while c is high. Each holds
* its rail otherwise. crst high clears both.
.subckt tdc_cnt6 c crst q0 q1 q2 q3 q4 q5 VSS
Bt0 t0 VSS V = {1}
Bt1 t1 VSS V = {rg_b(v(q0,VSS))}
Bt2 t2 VSS V = {v(t1,VSS)*rg_b(v(q1,VSS))}
Bt3 t3 VSS V = {v(t2,VSS)*rg_b(v(q2,VSS))}
Bt4 t4 VSS V = {v(t3,VSS)*rg_b(v(q3,VSS))}
Bt5 t5 VSS V = {v(t4,VSS)*rg_b(v(q4,VSS))}
Xb0 c crst t0 q0 VSS tdc_cntbit
Xb1 c crst t1 q1 VSS tdc_cntbit
Xb2 c crst t2 q2 VSS tdc_cntbit
Xb3 c crst t3 q3 VSS tdc_cntbit
Xb4 c crst t4 q4 VSS tdc_cntbit
Xb5 c crst t5 q5 VSS tdc_cntbit
.ends tdc_cnt6

.subckt tdc_cntbit c crst t q VSS
.param ck={1p/40p}
Bm VSS m I = {ck*((1-rg_b(v(crst,VSS)))*((1-rg_b(v(c,VSS)))*(rg_b(v(q,VSS))+rg_b(v(t,VSS))-2*rg_b(v(q,VSS))*rg_b(v(t,VSS))) + rg_b(v(c,VSS))*rg_sg(v(m,VSS)-0.5)) - v(m,VSS))}
Cm m VSS 1p
Rm m VSS 1G
Bq VSS q I = {ck*((1-rg_b(v(crst,VSS)))*(rg_b(v(c,VSS))*rg_b(v(m,VSS)) + (1-rg_b(v(c,VSS)))*rg_sg(v(q,VSS)-0.5)) - v(q,VSS))}
Cq q VSS 1p
Rq q VSS 1G
.ends tdc_cntbit
