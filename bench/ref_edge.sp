* ref_edge: troughtrack reference buffer (refbuf), 40 MHz CMOS input with 2 ns edges

*---- Include ------------------------------------------------------------------
.include ../spice/refbuf.spice

*---- Options ------------------------------------------------------------------
.options method=trap

*---- Parameters ---------------------------------------------------------------
* cload: what ref_clk drives, as assumed here: the 20 TDC sampler clock inputs
* at ~2 fF each (40 fF), the logic's clock input (5 fF) and 150 um of wire
* (30 fF, the top's CwREFC), lumped at the pin: 75 fF.
* The input: 40 MHz, 2 ns 10-90 % edges (2.5 ns ramps), as from a CMOS pad.
.param vdd=1.8
.param cload=75f
.param tin=25n

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vin in 0 PULSE(0 {vdd} 5n 2.5n 2.5n {tin/2-2.5n} {tin})

*---- DUT ----------------------------------------------------------------------
Xdut in out VDD 0 refbuf
Cl out 0 {cload}

*---- Measures -----------------------------------------------------------------
* In the control block, after each of its two analyses (a .meas line would be
* evaluated again after the second):
* - 40 MHz transient, second period (the first follows the initial solution):
*   rise and fall 10-90 %, the slower printed as edge_ps; supply power over two
*   whole input periods (power_uw, for review).
* - the input altered to a slow triangle (1 us up, 1 us down): the input levels
*   at which out crosses VDD/2 on the way up and down give hyst_mv (for review).

*---- Control ------------------------------------------------------------------
.control
tran 5p 80n
let vh = 0.5*mean(v(VDD))
let v10 = 0.2*vh
let v90 = 1.8*vh
meas tran tr_out trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
meas tran tf_out trig v(out) val=$&v90 fall=2 targ v(out) val=$&v10 fall=2
meas tran i_avg avg i(Vdd) from=30n to=80n
compose edges values $&tr_out $&tf_out
let edge_ps = 1e12*vecmax(edges)
let power_uw = -1e6*2*vh*i_avg
echo "edge_ps = $&edge_ps"
echo "power_uw = $&power_uw"
let vtop = 2*vh
set vh = "$&vh"
alter @Vin[pulse] = [ 0 $&vtop 0 1u 1u 1n 2.1u ]
tran 1n 2u
meas tran vin_up find v(in) when v(out)=$vh rise=1
meas tran vin_dn find v(in) when v(out)=$vh fall=1
let hyst_mv = 1000*(vin_up - vin_dn)
echo "hyst_mv = $&hyst_mv"
quit
.endc
.end
