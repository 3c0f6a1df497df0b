small deck: an inverter chain between two levels
.lib cornerMOSlv.lib mos_tt
.include netlist/leaves.spice
.include level.sp
.param vdd=1.2

vvdd vdd 0 {vdd}
xchain in out vdd 0 chain
.tran 10p 1n
.end
