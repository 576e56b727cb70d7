.subckt trng_sampler vdd vss clk inp inn q qb

* STRONGARM TAIL AND INPUT PAIR
XMtail tail clk vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as wide as one input device, so the tail does not slow the winning side
XMinp drain_p inp tail vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ full-swing input: 0.8 um resolves 40 ps sooner than 0.6 um at ss cold
XMinn drain_n inn tail vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ matches XMinp

* The gate ties high on purpose. An input that falls during evaluation leaves its side without a path to the tail,
* and the latch then parks with both outputs near mid-supply until the next precharge (seen at ss cold).
XMbypass_p drain_p vdd tail vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: keeps the input imbalance above 6:1
XMbypass_n drain_n vdd tail vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XMbypass_p

* CROSS-COUPLED PAIRS
XMlatch_np latch_p latch_n drain_p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5/8 of the input device, so the drain node leads; wider did not narrow the metastable window
XMlatch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches XMlatch_np
XMlatch_pp latch_p latch_n vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ only holds the losing node high; weak so the winner falls without a fight
XMlatch_pn latch_n latch_p vdd vdd sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ matches XMlatch_pp

* PRECHARGE
XMreset_lp latch_p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: recharges its node well inside the 1.25 ns low phase
XMreset_ln latch_n clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XMreset_lp
XMreset_dp drain_p clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: removes the memory of the last decision
XMreset_dn drain_n clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches XMreset_dp

* NAND SR LATCH
XMsr_pq q latch_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one flop D input; wider gained 8 ps for 0.6 uW
XMsr_pqf q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as the set leg
XMsr_nq q latch_p stack_q vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ two-stack pull-down at 2x minimum
XMsr_nqf stack_q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XMsr_nq
XMsr_pqb qb latch_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMsr_pq, drives one buffer input
XMsr_pqbf qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMsr_pqf
XMsr_nqb qb latch_n stack_qb vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMsr_nq
XMsr_nqbf stack_qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMsr_nqf

* WIRE LOADS
Ccw_tail tail vss 1f $ five sources joined over about 6 um of metal 1
Ccw_drain_p drain_p vss 1f $ three devices and a via stack, about 5 um
Ccw_drain_n drain_n vss 1f $ as drain_p
Ccw_latch_p latch_p vss 2f $ crosses the latch to the opposite gates and runs on to the NAND, about 12 um
Ccw_latch_n latch_n vss 2f $ as latch_p
Ccw_stack_q stack_q vss 0.3f $ shared diffusion between the stacked devices
Ccw_stack_qb stack_qb vss 0.3f $ as stack_q

.ends
