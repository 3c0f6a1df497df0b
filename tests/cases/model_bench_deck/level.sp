.subckt chain A Y VDD VSS
x1 mid A VDD VSS inv
x2 Y mid VDD VSS inv
.ends chain

* a drawn cell that the netlist replaces
.subckt inv Y A
+ VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends inv
