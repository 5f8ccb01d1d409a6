* channel: one SAR channel below its samplers
.subckt channel TOPP TOPN PHI VREFP D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VSS

* CDAC, 512 units a side
xcdacp TOPP BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 VSS cdac
xcdacn TOPN BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 VSS cdac

* bottom-plate drivers, a P decision of bit k+1 pulls BOTPk to VSS
xdrvp DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 VREFP VDD VSS cdacdrv
xdrvn DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 VREFP VDD VSS cdacdrv

* comparator, INP on TOPP so OUTP means TOPP above TOPN
xcomp TOPP TOPN CLKN OUTP OUTN RDY VDD VSS comparator

* sequencing
xlogic PHI OUTP OUTN RDY CLKN DONE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 VDD VSS sarlogic

* WIRE ESTIMATES
* These are estimates, not extraction: about 100 um of top-plate route across the
* array to the comparator at 0.05 fF/um, and 60 um for the MSB bottom-plate route.
cwtopp TOPP VSS 5f
cwtopn TOPN VSS 5f
cwbotp8 BOTP8 VSS 3f
cwbotn8 BOTN8 VSS 3f
* OUTP, OUTN and RDY reach ten latch stages, about 80 um each
cwoutp OUTP VSS 4f
cwoutn OUTN VSS 4f
cwrdy RDY VSS 4f
cwclkn CLKN VSS 2f
.ends channel
