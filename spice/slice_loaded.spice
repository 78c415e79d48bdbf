* one comparator with estimated local wires, for benches that stay on the schematic

.subckt slice_loaded RAIL TAP VCM VBN VWELL SAMPB COMPB BOT EQ PDB RST RSTB STROBE EN CODE AVDD AVSS
xsampler RAIL TAP XP XN VCM VWELL SAMPB COMPB BOT EQ AVDD AVSS sampler
xpre1 XP XN P1P P1N VBN PDB RST RSTB AVDD AVSS preamp
xpre2 P1P P1N P2P P2N VBN PDB RST RSTB AVDD AVSS preamp
xlatch P2P P2N STROBE EN CODE AVDD AVSS latch

* short local wires between the stages
xwxp XP AVSS cparasitic C=5f
xwxn XN AVSS cparasitic C=5f
xwp1p P1P AVSS cparasitic C=5f
xwp1n P1N AVSS cparasitic C=5f
xwp2p P2P AVSS cparasitic C=5f
xwp2n P2N AVSS cparasitic C=5f
.ends slice_loaded
