* por (behavioural): power-on reset. por_n is held low for 250 ns from t = 0
* (the supply is up at t = 0 in the loop deck), then follows the supply.
* 250 ns sits in the plan's 200-300 ns release window.
.subckt por por_n VDD VSS
Vrel rel VSS PWL(0 0 250n 0 251n 1)
Bpor por_n VSS V = {v(rel,VSS)*v(VDD,VSS)}
.ends por
