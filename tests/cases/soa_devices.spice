* A thin inverter driving a thick one, with wiring capacitance and a continued line
.subckt duq_case A X VDD VDDH VSS
X0 ab A VSS VSS sg13_lv_nmos w=0.7u l=0.13u
M1 ab A VDD VDD
+ SG13_LV_PMOS w=1.1u l=0.13u
X2 X ab VSS VSS sg13_hv_nmos w=1.4u l=0.6u
X3 X ab VDDH VDDH sg13_hv_pmos w=2u l=0.5u
Cw0 A VSS 1.5e-16
.ends
