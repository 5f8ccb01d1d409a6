* begtwin_core: two channels, clock core, clock generation, calibration drive and decoupling
.subckt begtwin_core VDD VSS VREFP INP INN CK EN CAL POL CA3 CA2 CA1 CA0 FA7 FA6 FA5 FA4 FA3 FA2 FA1 FA0
+ CB3 CB2 CB1 CB0 FB7 FB6 FB5 FB4 FB3 FB2 FB1 FB0 DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 DONEA
+ DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 DONEB PHA

* CLOCKS
xclkgen CK EN CAL PHIA PHIB PHIS PHA VDD VSS clkgen
xcaldrv CK CAL EDGEP EDGEN VDD VSS caldrv

* SIGNAL SWITCHES
xsp INP VIP PHIS VDD VSS bootsw
xsn INN VIN PHIS VDD VSS bootsw

* CLOCK CORE
xclkcore VIP VIN PHIA PHIB CA3 CA2 CA1 CA0 FA7 FA6 FA5 FA4 FA3 FA2 FA1 FA0
+ CB3 CB2 CB1 CB0 FB7 FB6 FB5 FB4 FB3 FB2 FB1 FB0 EDGEP EDGEN POL CAL
+ TOPAP TOPAN TOPBP TOPBN PHIDA PHIDB VDD VSS clkcore

* ROUTES AROUND THE CLOCK CORE
* Estimates from the floorplan, since only the clock core is drawn: top plates to their CDAC arrays,
* delayed clocks to the SAR logic, and the signal switches to the core's axis.
cwtopap TOPAP VSS 50f
cwtopan TOPAN VSS 50f
cwtopbp TOPBP VSS 50f
cwtopbn TOPBN VSS 50f
cwphida PHIDA VSS 15f
cwphidb PHIDB VSS 15f
cwvip VIP VSS 20f
cwvin VIN VSS 20f

* CHANNELS
xcha TOPAP TOPAN PHIDA VREFP DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 DONEA VDD VSS channel
xchb TOPBP TOPBN PHIDB VREFP DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 DONEB VDD VSS channel

* REFERENCE DECOUPLING
* An MSB step draws about 0.42 pC; behind the 1 ohm and 1 nH of the supply line about 1 nF keeps the droop
* under 0.25 LSB. Thin-oxide NMOS decap, 800 x 10 um x 10 um at 1.24 pF each (ac run at typical), with MIM
* above it (13 x 70 um square, about 100 pF).
xdref VSS VREFP VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=800
xcref VREFP VSS cap_cmim w=70u l=70u m=13

* SUPPLY DECOUPLING
* Logic and comparator kickback, 240 x 1.24 pF of NMOS decap
xdvdd VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=240
.ends begtwin_core
