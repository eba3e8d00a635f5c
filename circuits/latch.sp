* latch: TSPC sampling flip-flop with a static output

.subckt latch d clk q vdd vss

* input stage, x follows !d while clk is low
xm1 a d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.08p ps=1.48u pd=0.8u
xm2 x clk a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.08p ad=0.136p ps=0.8u pd=1.48u
xm3 x d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* precharge and evaluate
xm4 y clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xm5 y x b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.08p ad=0.136p ps=0.8u pd=1.48u
xm6 b clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.08p ps=1.48u pd=0.8u

* output stage
xm7 qb y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm8 qb clk c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.17p ps=0.9u pd=1.68u
xm9 c y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.1p ps=1.68u pd=0.9u

* Weak keeper: qb floats while clk is low, and the bank holds its clock low
* for as long as the code must be kept.
xk1 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xo1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xo2 q qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends latch
