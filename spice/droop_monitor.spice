* supply-droop monitor, top level

.subckt droop_monitor AVDD AVSS VRAIL VREF CLK EN CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
xladder VREF EN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 AVSS ladder
xbias EN VBN VCM AVDD AVSS bias
xclkgen CLK EN VRAIL VREF STROBE PDB RST RSTB BOT EQ SAMPB COMPB VWELL AVDD AVSS clkgen
xarray VRAIL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB
+ STROBE EN CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 AVDD AVSS comparator_array

* feeds from the pins to the blocks, about 200 um each
xwrail VRAIL AVSS cparasitic C=30f
xwvref VREF AVSS cparasitic C=30f
xwtap1 TAP1 AVSS cparasitic C=20f
xwtap2 TAP2 AVSS cparasitic C=20f
xwtap3 TAP3 AVSS cparasitic C=20f
xwtap4 TAP4 AVSS cparasitic C=20f
xwtap5 TAP5 AVSS cparasitic C=20f
xwtap6 TAP6 AVSS cparasitic C=20f
xwtap7 TAP7 AVSS cparasitic C=20f
xwvbn VBN AVSS cparasitic C=20f
xwvcm VCM AVSS cparasitic C=20f
.ends droop_monitor
