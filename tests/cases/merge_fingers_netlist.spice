* Written for tests/test_merge_fingers.py in the form of Magic's extracted integ1: three fingers of one
* device, one of them wired with source and drain exchanged, an end finger with its own diffusion,
* a shorted dummy, a resistor and a coupling capacitor.
.subckt cell A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.4u w=2u l=1u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.2p ps=1.4u w=2u l=1u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2n ps=1m w=2u l=1u pre_layout=0
X5 B G VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 A B VSS rppd l=10u w=2u b=0
C0 A B 1.5f
.ends cell
