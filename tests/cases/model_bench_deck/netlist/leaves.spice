.subckt inv Y A VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
