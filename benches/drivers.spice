* stimulus drivers of kit transistors, shared by the benches

* two inverters: real edges and a real source impedance for a clock or an enable
.subckt bench_driver in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xmn2 out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends bench_driver

* one inverter, for phase lines driven from a pre-inverted source
.subckt bench_inverter in out vhigh vlow
xmn out in vlow vlow sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp out in vhigh vhigh sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends bench_inverter
