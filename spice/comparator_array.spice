* seven comparator slices, thresholds 1.025 V to 1.175 V

.subckt comparator_array RAIL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB
+ STROBE EN CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 AVDD AVSS
xslice1 RAIL TAP1 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE1 AVDD AVSS slice
xslice2 RAIL TAP2 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE2 AVDD AVSS slice
xslice3 RAIL TAP3 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE3 AVDD AVSS slice
xslice4 RAIL TAP4 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE4 AVDD AVSS slice
xslice5 RAIL TAP5 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE5 AVDD AVSS slice
xslice6 RAIL TAP6 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE6 AVDD AVSS slice
xslice7 RAIL TAP7 VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE7 AVDD AVSS slice

* phase lines and shared nets along the array, about 120 um each
* (estimated until the array is drawn and extracted)
xwsampb SAMPB AVSS cparasitic C=50f
xwcompb COMPB AVSS cparasitic C=50f
xwbot BOT AVSS cparasitic C=50f
xweq EQ AVSS cparasitic C=50f
xwpdb PDB AVSS cparasitic C=50f
xwrst RST AVSS cparasitic C=50f
xwrstb RSTB AVSS cparasitic C=50f
xwstrobe STROBE AVSS cparasitic C=50f
xwrail RAIL AVSS cparasitic C=40f
xwvcm VCM AVSS cparasitic C=40f
xwvbn VBN AVSS cparasitic C=40f
xwvwell VWELL AVSS cparasitic C=40f
.ends comparator_array
