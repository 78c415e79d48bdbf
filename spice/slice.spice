* one comparator: sampler, two preamps, latch

.subckt slice RAIL TAP VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE AVDD AVSS
xsampler RAIL TAP XP XN VCM VWELL SAMPB COMPB BOT EQ AVDD AVSS sampler
xpre1 XP XN P1P P1N VBN PDB RST RSTB AVDD AVSS preamp
xpre2 P1P P1N P2P P2N VBN PDB RST RSTB AVDD AVSS preamp
xlatch P2P P2N STROBE EN CODE AVDD AVSS latch
.ends slice
