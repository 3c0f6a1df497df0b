broken deck: an instance of a cell that no file defines
v1 a 0 1
xgate a 0 nosuchcell
.tran 1p 1n
.end
