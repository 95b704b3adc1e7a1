*-------------------------------------------------------------------------------
* angmod_dac.spice    One-bit reference DAC on the bottom plates
*-------------------------------------------------------------------------------
* Each gate passes either reference, so its NMOS is sized for refn (0.45 V)
* and its PMOS for refp (1.35 V). Each bottom plate settles with a time
* constant of about 1 ns through the 1 kOhm sources.

.subckt angmod_dac vdd vss refp refn botp botn d db p2d p2db

*-------------------------------------------------------------- select logic
* Straight path (d high): pass = NOR(db, p2db), passb = NAND(d, p2d)
XMAN1 pass   db   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 2 fF load
XMAN2 pass   p2db vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMAP1 norap  db   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum
XMAP2 pass   p2db norap vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum

XMAN3 passb  d    nanda vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMAN4 nanda  p2d  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMAP3 passb  d    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMAP4 passb  p2d  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* Crossed path (d low): cross = NOR(d, p2db), crossb = NAND(db, p2d)
XMBN1 cross  d    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBN2 cross  p2db vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBP1 norbp  d    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum
XMBP2 cross  p2db norbp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum

XMBN3 crossb db   nandb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBN4 nandb  p2d  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBP3 crossb db   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBP4 crossb p2d  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

*------------------------------------------------------------ reference gates
* Straight
XMSNP refp pass   botp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 kOhm at 0.45 V, ss_cold
XMSPP refp passb  botp vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 kOhm at 1.35 V, ss_cold
XMSNN refn pass   botn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMSPN refn passb  botn vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* Crossed
XMCNP refn cross  botp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMCPP refn crossb botp vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XMCNN refp cross  botn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMCPN refp crossb botn vdd sky130_fd_pr__pfet_01v8     W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

.ends angmod_dac
