* merge_fingers.spice  --  extracted-style cell with parallel unit fingers
.subckt mirror VIN VSS A B G
X0 A G VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VSS G A VSS sg13_hv_nmos ad=0.30p pd=2.60u as=0.38p ps=2.76u w=1u l=1u pre_layout=0
X2 A G VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X3 B G VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 A G VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.67n ps=3.19m w=1u l=1u pre_layout=0
X6 B G VIN VIN sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u
+ l=1u pre_layout=0
X7 A B rhigh l=10u w=0.5u
C0 A VSS 1.5f
.ends mirror
