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

* WIRE LOADS
* Plain capacitors estimated from the floorplan, until the extracted layout replaces this level.
* VIP and VIN run about 200 um from the axis to four samplers and the signal switches.
cvip VIP VSS 40f
cvin VIN VSS 40f
* PHIDA and PHIDB run about 150 um to two samplers and the SAR logic of their channel.
cphida PHIDA VSS 25f
cphidb PHIDB VSS 25f
* top plates, sampler to the CDAC array
ctopap TOPAP VSS 50f
ctopan TOPAN VSS 50f
ctopbp TOPBP VSS 50f
ctopbn TOPBN VSS 50f
.ends clkcore
