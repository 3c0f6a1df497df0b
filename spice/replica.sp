.subckt replica_col RBL RWL RPRE_N T0 T1 VDDP VDDA VSS
* eight replica cells put the rbl fall well inside the se buffer delay, so the data split at se stays small
xcell0 RBL RWL VDDA VSS replica_cell
xcell1 RBL RWL VDDA VSS replica_cell
xcell2 RBL RWL VDDA VSS replica_cell
xcell3 RBL RWL VDDA VSS replica_cell
xcell4 RBL RWL VDDA VSS replica_cell
xcell5 RBL RWL VDDA VSS replica_cell
xcell6 RBL RWL VDDA VSS replica_cell
xcell7 RBL RWL VDDA VSS replica_cell

* dummies
xdummy8 RBL VDDA VSS dummy_cell
xdummy9 RBL VDDA VSS dummy_cell
xdummy10 RBL VDDA VSS dummy_cell
xdummy11 RBL VDDA VSS dummy_cell
xdummy12 RBL VDDA VSS dummy_cell
xdummy13 RBL VDDA VSS dummy_cell
xdummy14 RBL VDDA VSS dummy_cell
xdummy15 RBL VDDA VSS dummy_cell

* 3 um restores rbl quickly, which paces the test loop's restore phase
xprecharge RBL RPRE_N VDDP VDDP sg13_lv_pmos w=3u l=0.13u
xtrim RBL T0 T1 VDDP VSS trim_load

* rbl wire and coupling as extracted from the drawn column, where runs with the layout drop it
cwire RBL VSS 14f
.ends
