* a small cell as Magic writes it: three rsil stripes in series, two pmos fingers, a tap in a chain
.subckt cell a b c g vcc vss
X0 a m1 vss rsil l=10u w=0.5u
X1 m2 m1 vss rsil l=10u w=0.5u
X2 m2 b vss rsil l=10u w=0.5u
X3 vcc g c vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 c g vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X5 c t vss rsil l=5u w=0.5u
X6 t vss vss rsil l=5u w=0.5u
X7 t g vss vss npn13g2 nx=1
X8 a b vss rsil l=2u w=10u
X9 b a vss rsil l=2u w=10u
Cw0 m1 vss 4e-16
Cw1 m2 c 2e-16
Cw2 m1 m2 1e-16
Cw3 a c 3e-16
Rfloat0 net_1_2 0 1e15
.ends cell
