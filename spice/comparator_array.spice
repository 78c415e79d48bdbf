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
.ends comparator_array
