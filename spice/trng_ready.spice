.subckt trng_ready vdd vss reset_b div sw_en ready go

* COUNT CLOCK
* The count clock stops once ready is set, so the chain draws no power while the macro runs.
Xcount_gate count_clk div ready_b vdd vss sg13g2_lgcp_1

* SATURATING COUNT
* A one shifts in from count1 at each rising edge of div and ready is the last flop, so each flop is one
* div period. To change the length, add or remove a flop and keep the last one named ready.
* Eight flops: twelve set ready 111.5 ns after en at ss, 1.08 V, -20 C on the extracted core (7.4 ns a
* div period), past the first closure at 100 ns; eight end four periods sooner.
Xcount1 count1 count1_b count_clk vdd reset_b vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_b count_clk count1 reset_b vdd vss sg13g2_dfrbp_1
Xcount3 count3 count3_b count_clk count2 reset_b vdd vss sg13g2_dfrbp_1
Xcount4 count4 count4_b count_clk count3 reset_b vdd vss sg13g2_dfrbp_1
Xcount5 count5 count5_b count_clk count4 reset_b vdd vss sg13g2_dfrbp_1
Xcount6 count6 count6_b count_clk count5 reset_b vdd vss sg13g2_dfrbp_1
Xcount7 count7 count7_b count_clk count6 reset_b vdd vss sg13g2_dfrbp_1
Xcount8 ready ready_b count_clk count7 reset_b vdd vss sg13g2_dfrbp_1

* CLOSURE ENABLE
* ready is taken at the rising edge of sw_en, so a closure that starts before it stays blocked for its
* whole high half.
Xgo go go_b sw_en ready reset_b vdd vss sg13g2_dfrbp_1

* WIRE LOADS
Ccw_count_clk count_clk vss 3f $ along the eight count flops, about 27 um
Ccw_ready ready vss 1f $ to the gate and the closure flop

.ends trng_ready
