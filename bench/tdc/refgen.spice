* Reference-edge generator of bench/tdc_sweep.py: behavioural, bench only.
*
* It places each ref edge on the ring's own phase crossings in the same run,
* so no edge depends on a prediction of the ring's phase. The deck forms sb,
* the waveform this block follows: the selected phase s0 shifted in time,
*   boundary edges: by an RC of 5 ps, sb = d5 (5 ps late) or 2 s0 - d5
*     (5 ps early, a linear extrapolation);
*   sweep edges: by a matched lossless line, an exact delay of T/32 or 3T/32
*     (the centre of the first or second sixteenth after the phase).
* ref follows sb's rise, so its VDD/2 crossing is sb's, then holds high for th
* after it reaches 80 % and is cleared low for tclr. A counter of edges
* (tdc_cnt6, below) selects the phase and the kind of each edge; it steps at
* the rise of the clear, while ref is held low.
*
* State is held on 1 pF nodes (1 G to VSS keeps the operating point regular;
* the size lets the time-step control see them) charged by behavioural
* currents: latches (0..1 V) and timers (ns, 1 V/ns). rg_sg is a smooth step
* of width ~0.1 round 0 for logic levels, rg_t a sharp one (~0.02 ns) for a
* timer against its threshold. A latch x follows max(set, x > 0.5) * (1 - reset)
* with a 40 ps time constant: bistable, no state between. ini (1 at the start
* of the run) resets everything.
*   a   armed: set while both s0 and sb are low
*   a2  armed and settled: set while a is set and both are still low, so an
*       edge only ever follows a rise of sb that began after both latches had
*       settled (if sb rises first, a2 waits for the next cycle)
*   k1, k2  skip (skip = 1): k1 latches at the first rise of sb after a2,
*       k2 once sb is low again; the edge then follows the next rise, one
*       cycle later
*   h   edge latched high (ref holds after sb falls again)
*   f   ref has reached 80 %; ht counts the hold time th from then
*   cl  clear: ref low for tclr (tc counts it); every other latch and timer
*       sees c, its logical form, so no reset starts before cl has latched
*
* Ports: s0 sb (V) ini en skip th tclr (0..1 logic / ns) ref cl VSS
* Parameter: vdd
.func rg_sg(x) {1/(1+exp(-max(min(x/0.03,40),-40)))}
.func rg_t(x) {1/(1+exp(-max(min(x/0.004,40),-40)))}
.func rg_b(x) {min(max(x,0),1)}
.func rg_latch(x, set, rst) {rg_b(max(set, rg_sg(x-0.5)))*(1-rg_b(rst)) - x}

.subckt tdc_refgen s0 sb ini en skip th tclr ref cl VSS vdd=1.8
.param ck={1p/40p}
Bn0 n0 VSS V = {min(max(v(s0,VSS)/vdd,0),1)}
Bnb nb VSS V = {min(max(v(sb,VSS)/vdd,0),1)}
Brs rs VSS V = {rg_b(v(c,VSS)+v(ini,VSS))}
* armed
Bg g VSS V = {rg_sg(0.15-max(v(n0,VSS),v(nb,VSS)))}
Ba VSS a I = {ck*rg_latch(v(a,VSS), v(g,VSS), v(rs,VSS)+1-rg_b(v(en,VSS)))}
Ca a VSS 1p
Ra a VSS 1G
Ba2 VSS a2 I = {ck*rg_latch(v(a2,VSS), rg_sg(v(a,VSS)-0.75)*v(g,VSS), v(rs,VSS)+1-rg_b(v(en,VSS)))}
Ca2 a2 VSS 1p
Ra2 a2 VSS 1G
Baa aa VSS V = {rg_sg(v(a2,VSS)-0.75)}
* skip one rise of sb
Bk1 VSS k1 I = {ck*rg_latch(v(k1,VSS), rg_sg(v(aa,VSS)*rg_b(v(skip,VSS))*v(nb,VSS)-0.8), v(rs,VSS))}
Ck1 k1 VSS 1p
Rk1 k1 VSS 1G
Bk2 VSS k2 I = {ck*rg_latch(v(k2,VSS), rg_sg(v(k1,VSS)-0.75)*rg_sg(0.15-v(nb,VSS)), v(rs,VSS))}
Ck2 k2 VSS 1p
Rk2 k2 VSS 1G
Bab ab VSS V = {v(aa,VSS)*(1-rg_b(v(skip,VSS))) + rg_b(v(skip,VSS))*rg_sg(v(k2,VSS)-0.75)}
* follow sb, then hold
Bh VSS h I = {ck*rg_latch(v(h,VSS), rg_sg(v(ab,VSS)*v(nb,VSS)-0.8), v(rs,VSS))}
Ch h VSS 1p
Rh h VSS 1G
* the edge
Bref ref VSS V = {vdd*(1-v(c,VSS))*max(v(ab,VSS)*v(nb,VSS), rg_b(v(h,VSS)))}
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
