* codereg (behavioural): the DCO's code register, 15 flops on the rise of clk
* Clock to output 150 ps, about a sky130 flop's into the short wires beside
* the ring. No skew between bits: the transistor cell's own bench measures it.
.subckt codereg clk band_d0 band_d1 band_d2 band_d3 band_d4
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7 fine_d8 fine_d9
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ VDD VSS
Ain [clk band_d0 band_d1 band_d2 band_d3 band_d4 fine_d0 fine_d1 fine_d2 fine_d3 fine_d4
+ fine_d5 fine_d6 fine_d7 fine_d8 fine_d9]
+ [dclk db0 db1 db2 db3 db4 df0 df1 df2 df3 df4 df5 df6 df7 df8 df9] cin
.model cin adc_bridge in_low={behav_vdd/2} in_high={behav_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Ab0 db0 dclk NULL NULL qb0 NULL cff
Ab1 db1 dclk NULL NULL qb1 NULL cff
Ab2 db2 dclk NULL NULL qb2 NULL cff
Ab3 db3 dclk NULL NULL qb3 NULL cff
Ab4 db4 dclk NULL NULL qb4 NULL cff
Af0 df0 dclk NULL NULL qf0 NULL cff
Af1 df1 dclk NULL NULL qf1 NULL cff
Af2 df2 dclk NULL NULL qf2 NULL cff
Af3 df3 dclk NULL NULL qf3 NULL cff
Af4 df4 dclk NULL NULL qf4 NULL cff
Af5 df5 dclk NULL NULL qf5 NULL cff
Af6 df6 dclk NULL NULL qf6 NULL cff
Af7 df7 dclk NULL NULL qf7 NULL cff
Af8 df8 dclk NULL NULL qf8 NULL cff
Af9 df9 dclk NULL NULL qf9 NULL cff
.model cff d_dff clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1e-12 fall_delay=1e-12 ic=0
Aout [qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9] cout
.model cout dac_bridge out_low=0 out_high={behav_vdd} t_rise=50p t_fall=50p
.ends codereg
