.subckt clkcore VIP VIN PHIA PHIB CA3 CA2 CA1 CA0 FA7 FA6 FA5 FA4 FA3 FA2 FA1 FA0
+ CB3 CB2 CB1 CB0 FB7 FB6 FB5 FB4 FB3 FB2 FB1 FB0 EDGEP EDGEN POL CAL
+ TOPAP TOPAN TOPBP TOPBN PHIDA PHIDB VDD VSS

* CHANNEL A
xdcdla PHIA PHIDA CA3 CA2 CA1 CA0 FA7 FA6 FA5 FA4 FA3 FA2 FA1 FA0 VDD VSS dcdl
xsap VIP TOPAP PHIDA VDD VSS bootsw
xsan VIN TOPAN PHIDA VDD VSS bootsw

* CHANNEL B
xdcdlb PHIB PHIDB CB3 CB2 CB1 CB0 FB7 FB6 FB5 FB4 FB3 FB2 FB1 FB0 VDD VSS dcdl
xsbp VIP TOPBP PHIDB VDD VSS bootsw
xsbn VIN TOPBN PHIDB VDD VSS bootsw

* CALIBRATION EDGE
xprsw EDGEP EDGEN POL CAL VIP VIN VDD VSS prsw

.ends clkcore
