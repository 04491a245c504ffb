* por (behavioural): power-on reset. por_n follows the supply once an RC of
* 150 ns from VDD has passed 80 % of it (about 240 ns after a power-up step).
* With the supply up in the operating point the RC starts charged and por_n
* starts high, as the transistor cell's does.
.subckt por por_n VDD VSS
Rdly VDD dly 150k
Cdly dly VSS 1p
Bpor por_n VSS V = {v(VDD,VSS) * (v(dly,VSS) > 0.8 * v(VDD,VSS) ? 1 : 0)}
.ends por
