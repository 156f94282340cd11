* three fingers of one device in both orientations, a dummy, a bulk-only dummy and a capacitor
.subckt pair INA OUTA TAIL VDD VSS
X0 TAIL INA OUTA TAIL sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.5u pre_layout=0
X1 OUTA INA TAIL TAIL sg13_lv_pmos ad=3p pd=12u as=4p ps=14u w=10u l=0.5u pre_layout=0
X2 TAIL INA OUTA TAIL sg13_lv_pmos ad=5p pd=20u as=6p ps=22u w=10u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=80p ps=0.6m w=3u l=1u pre_layout=0
X4 VDD VDD VDD TAIL sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X5 OUTA VDD cap_cmim l=26u w=26u
Cw0 OUTA VSS 1.5e-15
.ends pair
