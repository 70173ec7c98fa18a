* two inverters as write_cdl gives them, written by hand for tests/test_wireload.py

.SUBCKT top a y VDD VSS
Xu1 n1 a VDD VSS sg13g2_inv_1
Xu2 y n1
+ VDD VSS sg13g2_inv_1
.ENDS top
