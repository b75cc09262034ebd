* aram_cell, extracted by Magic
.subckt aram_cell VIN WR SEL ST OUT VDD VSS
X1 ST wrd VIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X3 wrd wrb VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X5 VDD WR wrb VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X8 VSS SEL df VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X9 df ST OUT OUT sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.7u pre_layout=0
X12 ST wrb VIN VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
Cw1 OUT ST 5.4799e-15
Cw14 ST VDD 4.123e-16
Cw15 ST 2.0e-16
Cw16 ST VSS 7.2329e-16
Cw17 ST WR 2.0e-17
Cw18 ST df 1.24498e-15
Cw19 ST wrb 1.0e-15
Cw20 ST wrd 1.05e-15
Cw37 WR wrb 9.5416e-16
Cw41 wrb wrd 7.4798e-16
.ends aram_cell
