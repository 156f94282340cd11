.subckt pair INA OUTA TAIL VDD VSS
X0 TAIL INA OUTA TAIL sg13_lv_pmos ad=2p pd=10u as=1p ps=5u l=0.5u pre_layout=0
.ends pair
