dac and ring: phase step of the ring at a tracking step and at a re-centring across the largest coarse carry
* skews at the flow's bounds: skew_lines holds every dac line, skew_coarse the coarse lines among
* themselves; edges of 50 ps on every line
.param bandcode=3 skew_lines=250p skew_coarse=110p tline=50p tevent=40n tstop=80n
.param coarse_a=31 track_a=31 coarse_b=31 track_b=32 dcarry=0 dcoarse=0 dtrack=0
.param tcarry={tevent + dcarry} tcoarse={tevent + dcoarse} ttrack={tevent + dtrack}
vdd vdd 0 {vdd}
.csparam vsup = {vdd}
.csparam skew_lines = {skew_lines}
.csparam skew_coarse = {skew_coarse}
.csparam tevent = {tevent}
.csparam tstop = {tstop}
xbias vbn vbp vbt vdd 0 bias

* band near 1.2 GHz at tt
vb0 band0 0 {vdd * (floor(bandcode / 1) - 2 * floor(bandcode / 2))}
vb1 band1 0 {vdd * (floor(bandcode / 2) - 2 * floor(bandcode / 4))}
vb2 band2 0 {vdd * (floor(bandcode / 4) - 2 * floor(bandcode / 8))}
vb3 band3 0 {vdd * floor(bandcode / 8)}

* dac lines as the logic registers them: every line and its complement moves from state
* a to state b on one edge, coarse bit 5 at tcarry, coarse bits 0 to 4 at tcoarse and the
* tracking cells at ttrack
vc0 dacc0 0 pwl(0 {vdd * (floor(coarse_a / 1) - 2 * floor(coarse_a / 2))} {tcoarse} {vdd * (floor(coarse_a / 1) - 2 * floor(coarse_a / 2))} {tcoarse + tline} {vdd * (floor(coarse_b / 1) - 2 * floor(coarse_b / 2))})
vc1 dacc1 0 pwl(0 {vdd * (floor(coarse_a / 2) - 2 * floor(coarse_a / 4))} {tcoarse} {vdd * (floor(coarse_a / 2) - 2 * floor(coarse_a / 4))} {tcoarse + tline} {vdd * (floor(coarse_b / 2) - 2 * floor(coarse_b / 4))})
vc2 dacc2 0 pwl(0 {vdd * (floor(coarse_a / 4) - 2 * floor(coarse_a / 8))} {tcoarse} {vdd * (floor(coarse_a / 4) - 2 * floor(coarse_a / 8))} {tcoarse + tline} {vdd * (floor(coarse_b / 4) - 2 * floor(coarse_b / 8))})
vc3 dacc3 0 pwl(0 {vdd * (floor(coarse_a / 8) - 2 * floor(coarse_a / 16))} {tcoarse} {vdd * (floor(coarse_a / 8) - 2 * floor(coarse_a / 16))} {tcoarse + tline} {vdd * (floor(coarse_b / 8) - 2 * floor(coarse_b / 16))})
vc4 dacc4 0 pwl(0 {vdd * (floor(coarse_a / 16) - 2 * floor(coarse_a / 32))} {tcoarse} {vdd * (floor(coarse_a / 16) - 2 * floor(coarse_a / 32))} {tcoarse + tline} {vdd * (floor(coarse_b / 16) - 2 * floor(coarse_b / 32))})
vc5 dacc5 0 pwl(0 {vdd * (floor(coarse_a / 32) - 2 * floor(coarse_a / 64))} {tcarry} {vdd * (floor(coarse_a / 32) - 2 * floor(coarse_a / 64))} {tcarry + tline} {vdd * (floor(coarse_b / 32) - 2 * floor(coarse_b / 64))})
vcb0 daccb0 0 pwl(0 {vdd * (1 - (floor(coarse_a / 1) - 2 * floor(coarse_a / 2)))} {tcoarse} {vdd * (1 - (floor(coarse_a / 1) - 2 * floor(coarse_a / 2)))} {tcoarse + tline} {vdd * (1 - (floor(coarse_b / 1) - 2 * floor(coarse_b / 2)))})
vcb1 daccb1 0 pwl(0 {vdd * (1 - (floor(coarse_a / 2) - 2 * floor(coarse_a / 4)))} {tcoarse} {vdd * (1 - (floor(coarse_a / 2) - 2 * floor(coarse_a / 4)))} {tcoarse + tline} {vdd * (1 - (floor(coarse_b / 2) - 2 * floor(coarse_b / 4)))})
vcb2 daccb2 0 pwl(0 {vdd * (1 - (floor(coarse_a / 4) - 2 * floor(coarse_a / 8)))} {tcoarse} {vdd * (1 - (floor(coarse_a / 4) - 2 * floor(coarse_a / 8)))} {tcoarse + tline} {vdd * (1 - (floor(coarse_b / 4) - 2 * floor(coarse_b / 8)))})
vcb3 daccb3 0 pwl(0 {vdd * (1 - (floor(coarse_a / 8) - 2 * floor(coarse_a / 16)))} {tcoarse} {vdd * (1 - (floor(coarse_a / 8) - 2 * floor(coarse_a / 16)))} {tcoarse + tline} {vdd * (1 - (floor(coarse_b / 8) - 2 * floor(coarse_b / 16)))})
vcb4 daccb4 0 pwl(0 {vdd * (1 - (floor(coarse_a / 16) - 2 * floor(coarse_a / 32)))} {tcoarse} {vdd * (1 - (floor(coarse_a / 16) - 2 * floor(coarse_a / 32)))} {tcoarse + tline} {vdd * (1 - (floor(coarse_b / 16) - 2 * floor(coarse_b / 32)))})
vcb5 daccb5 0 pwl(0 {vdd * (1 - (floor(coarse_a / 32) - 2 * floor(coarse_a / 64)))} {tcarry} {vdd * (1 - (floor(coarse_a / 32) - 2 * floor(coarse_a / 64)))} {tcarry + tline} {vdd * (1 - (floor(coarse_b / 32) - 2 * floor(coarse_b / 64)))})
vt0 dact0 0 pwl(0 {track_a > 0 ? vdd : 0} {ttrack} {track_a > 0 ? vdd : 0} {ttrack + tline} {track_b > 0 ? vdd : 0})
vt1 dact1 0 pwl(0 {track_a > 1 ? vdd : 0} {ttrack} {track_a > 1 ? vdd : 0} {ttrack + tline} {track_b > 1 ? vdd : 0})
vt2 dact2 0 pwl(0 {track_a > 2 ? vdd : 0} {ttrack} {track_a > 2 ? vdd : 0} {ttrack + tline} {track_b > 2 ? vdd : 0})
vt3 dact3 0 pwl(0 {track_a > 3 ? vdd : 0} {ttrack} {track_a > 3 ? vdd : 0} {ttrack + tline} {track_b > 3 ? vdd : 0})
vt4 dact4 0 pwl(0 {track_a > 4 ? vdd : 0} {ttrack} {track_a > 4 ? vdd : 0} {ttrack + tline} {track_b > 4 ? vdd : 0})
vt5 dact5 0 pwl(0 {track_a > 5 ? vdd : 0} {ttrack} {track_a > 5 ? vdd : 0} {ttrack + tline} {track_b > 5 ? vdd : 0})
vt6 dact6 0 pwl(0 {track_a > 6 ? vdd : 0} {ttrack} {track_a > 6 ? vdd : 0} {ttrack + tline} {track_b > 6 ? vdd : 0})
vt7 dact7 0 pwl(0 {track_a > 7 ? vdd : 0} {ttrack} {track_a > 7 ? vdd : 0} {ttrack + tline} {track_b > 7 ? vdd : 0})
vt8 dact8 0 pwl(0 {track_a > 8 ? vdd : 0} {ttrack} {track_a > 8 ? vdd : 0} {ttrack + tline} {track_b > 8 ? vdd : 0})
vt9 dact9 0 pwl(0 {track_a > 9 ? vdd : 0} {ttrack} {track_a > 9 ? vdd : 0} {ttrack + tline} {track_b > 9 ? vdd : 0})
vt10 dact10 0 pwl(0 {track_a > 10 ? vdd : 0} {ttrack} {track_a > 10 ? vdd : 0} {ttrack + tline} {track_b > 10 ? vdd : 0})
vt11 dact11 0 pwl(0 {track_a > 11 ? vdd : 0} {ttrack} {track_a > 11 ? vdd : 0} {ttrack + tline} {track_b > 11 ? vdd : 0})
vt12 dact12 0 pwl(0 {track_a > 12 ? vdd : 0} {ttrack} {track_a > 12 ? vdd : 0} {ttrack + tline} {track_b > 12 ? vdd : 0})
vt13 dact13 0 pwl(0 {track_a > 13 ? vdd : 0} {ttrack} {track_a > 13 ? vdd : 0} {ttrack + tline} {track_b > 13 ? vdd : 0})
vt14 dact14 0 pwl(0 {track_a > 14 ? vdd : 0} {ttrack} {track_a > 14 ? vdd : 0} {ttrack + tline} {track_b > 14 ? vdd : 0})
vt15 dact15 0 pwl(0 {track_a > 15 ? vdd : 0} {ttrack} {track_a > 15 ? vdd : 0} {ttrack + tline} {track_b > 15 ? vdd : 0})
vt16 dact16 0 pwl(0 {track_a > 16 ? vdd : 0} {ttrack} {track_a > 16 ? vdd : 0} {ttrack + tline} {track_b > 16 ? vdd : 0})
vt17 dact17 0 pwl(0 {track_a > 17 ? vdd : 0} {ttrack} {track_a > 17 ? vdd : 0} {ttrack + tline} {track_b > 17 ? vdd : 0})
vt18 dact18 0 pwl(0 {track_a > 18 ? vdd : 0} {ttrack} {track_a > 18 ? vdd : 0} {ttrack + tline} {track_b > 18 ? vdd : 0})
vt19 dact19 0 pwl(0 {track_a > 19 ? vdd : 0} {ttrack} {track_a > 19 ? vdd : 0} {ttrack + tline} {track_b > 19 ? vdd : 0})
vt20 dact20 0 pwl(0 {track_a > 20 ? vdd : 0} {ttrack} {track_a > 20 ? vdd : 0} {ttrack + tline} {track_b > 20 ? vdd : 0})
vt21 dact21 0 pwl(0 {track_a > 21 ? vdd : 0} {ttrack} {track_a > 21 ? vdd : 0} {ttrack + tline} {track_b > 21 ? vdd : 0})
vt22 dact22 0 pwl(0 {track_a > 22 ? vdd : 0} {ttrack} {track_a > 22 ? vdd : 0} {ttrack + tline} {track_b > 22 ? vdd : 0})
vt23 dact23 0 pwl(0 {track_a > 23 ? vdd : 0} {ttrack} {track_a > 23 ? vdd : 0} {ttrack + tline} {track_b > 23 ? vdd : 0})
vt24 dact24 0 pwl(0 {track_a > 24 ? vdd : 0} {ttrack} {track_a > 24 ? vdd : 0} {ttrack + tline} {track_b > 24 ? vdd : 0})
vt25 dact25 0 pwl(0 {track_a > 25 ? vdd : 0} {ttrack} {track_a > 25 ? vdd : 0} {ttrack + tline} {track_b > 25 ? vdd : 0})
vt26 dact26 0 pwl(0 {track_a > 26 ? vdd : 0} {ttrack} {track_a > 26 ? vdd : 0} {ttrack + tline} {track_b > 26 ? vdd : 0})
vt27 dact27 0 pwl(0 {track_a > 27 ? vdd : 0} {ttrack} {track_a > 27 ? vdd : 0} {ttrack + tline} {track_b > 27 ? vdd : 0})
vt28 dact28 0 pwl(0 {track_a > 28 ? vdd : 0} {ttrack} {track_a > 28 ? vdd : 0} {ttrack + tline} {track_b > 28 ? vdd : 0})
vt29 dact29 0 pwl(0 {track_a > 29 ? vdd : 0} {ttrack} {track_a > 29 ? vdd : 0} {ttrack + tline} {track_b > 29 ? vdd : 0})
vt30 dact30 0 pwl(0 {track_a > 30 ? vdd : 0} {ttrack} {track_a > 30 ? vdd : 0} {ttrack + tline} {track_b > 30 ? vdd : 0})
vt31 dact31 0 pwl(0 {track_a > 31 ? vdd : 0} {ttrack} {track_a > 31 ? vdd : 0} {ttrack + tline} {track_b > 31 ? vdd : 0})
vt32 dact32 0 pwl(0 {track_a > 32 ? vdd : 0} {ttrack} {track_a > 32 ? vdd : 0} {ttrack + tline} {track_b > 32 ? vdd : 0})
vt33 dact33 0 pwl(0 {track_a > 33 ? vdd : 0} {ttrack} {track_a > 33 ? vdd : 0} {ttrack + tline} {track_b > 33 ? vdd : 0})
vt34 dact34 0 pwl(0 {track_a > 34 ? vdd : 0} {ttrack} {track_a > 34 ? vdd : 0} {ttrack + tline} {track_b > 34 ? vdd : 0})
vt35 dact35 0 pwl(0 {track_a > 35 ? vdd : 0} {ttrack} {track_a > 35 ? vdd : 0} {ttrack + tline} {track_b > 35 ? vdd : 0})
vt36 dact36 0 pwl(0 {track_a > 36 ? vdd : 0} {ttrack} {track_a > 36 ? vdd : 0} {ttrack + tline} {track_b > 36 ? vdd : 0})
vt37 dact37 0 pwl(0 {track_a > 37 ? vdd : 0} {ttrack} {track_a > 37 ? vdd : 0} {ttrack + tline} {track_b > 37 ? vdd : 0})
vt38 dact38 0 pwl(0 {track_a > 38 ? vdd : 0} {ttrack} {track_a > 38 ? vdd : 0} {ttrack + tline} {track_b > 38 ? vdd : 0})
vt39 dact39 0 pwl(0 {track_a > 39 ? vdd : 0} {ttrack} {track_a > 39 ? vdd : 0} {ttrack + tline} {track_b > 39 ? vdd : 0})
vt40 dact40 0 pwl(0 {track_a > 40 ? vdd : 0} {ttrack} {track_a > 40 ? vdd : 0} {ttrack + tline} {track_b > 40 ? vdd : 0})
vt41 dact41 0 pwl(0 {track_a > 41 ? vdd : 0} {ttrack} {track_a > 41 ? vdd : 0} {ttrack + tline} {track_b > 41 ? vdd : 0})
vt42 dact42 0 pwl(0 {track_a > 42 ? vdd : 0} {ttrack} {track_a > 42 ? vdd : 0} {ttrack + tline} {track_b > 42 ? vdd : 0})
vt43 dact43 0 pwl(0 {track_a > 43 ? vdd : 0} {ttrack} {track_a > 43 ? vdd : 0} {ttrack + tline} {track_b > 43 ? vdd : 0})
vt44 dact44 0 pwl(0 {track_a > 44 ? vdd : 0} {ttrack} {track_a > 44 ? vdd : 0} {ttrack + tline} {track_b > 44 ? vdd : 0})
vt45 dact45 0 pwl(0 {track_a > 45 ? vdd : 0} {ttrack} {track_a > 45 ? vdd : 0} {ttrack + tline} {track_b > 45 ? vdd : 0})
vt46 dact46 0 pwl(0 {track_a > 46 ? vdd : 0} {ttrack} {track_a > 46 ? vdd : 0} {ttrack + tline} {track_b > 46 ? vdd : 0})
vt47 dact47 0 pwl(0 {track_a > 47 ? vdd : 0} {ttrack} {track_a > 47 ? vdd : 0} {ttrack + tline} {track_b > 47 ? vdd : 0})
vt48 dact48 0 pwl(0 {track_a > 48 ? vdd : 0} {ttrack} {track_a > 48 ? vdd : 0} {ttrack + tline} {track_b > 48 ? vdd : 0})
vt49 dact49 0 pwl(0 {track_a > 49 ? vdd : 0} {ttrack} {track_a > 49 ? vdd : 0} {ttrack + tline} {track_b > 49 ? vdd : 0})
vt50 dact50 0 pwl(0 {track_a > 50 ? vdd : 0} {ttrack} {track_a > 50 ? vdd : 0} {ttrack + tline} {track_b > 50 ? vdd : 0})
vt51 dact51 0 pwl(0 {track_a > 51 ? vdd : 0} {ttrack} {track_a > 51 ? vdd : 0} {ttrack + tline} {track_b > 51 ? vdd : 0})
vt52 dact52 0 pwl(0 {track_a > 52 ? vdd : 0} {ttrack} {track_a > 52 ? vdd : 0} {ttrack + tline} {track_b > 52 ? vdd : 0})
vt53 dact53 0 pwl(0 {track_a > 53 ? vdd : 0} {ttrack} {track_a > 53 ? vdd : 0} {ttrack + tline} {track_b > 53 ? vdd : 0})
vt54 dact54 0 pwl(0 {track_a > 54 ? vdd : 0} {ttrack} {track_a > 54 ? vdd : 0} {ttrack + tline} {track_b > 54 ? vdd : 0})
vt55 dact55 0 pwl(0 {track_a > 55 ? vdd : 0} {ttrack} {track_a > 55 ? vdd : 0} {ttrack + tline} {track_b > 55 ? vdd : 0})
vt56 dact56 0 pwl(0 {track_a > 56 ? vdd : 0} {ttrack} {track_a > 56 ? vdd : 0} {ttrack + tline} {track_b > 56 ? vdd : 0})
vt57 dact57 0 pwl(0 {track_a > 57 ? vdd : 0} {ttrack} {track_a > 57 ? vdd : 0} {ttrack + tline} {track_b > 57 ? vdd : 0})
vt58 dact58 0 pwl(0 {track_a > 58 ? vdd : 0} {ttrack} {track_a > 58 ? vdd : 0} {ttrack + tline} {track_b > 58 ? vdd : 0})
vt59 dact59 0 pwl(0 {track_a > 59 ? vdd : 0} {ttrack} {track_a > 59 ? vdd : 0} {ttrack + tline} {track_b > 59 ? vdd : 0})
vt60 dact60 0 pwl(0 {track_a > 60 ? vdd : 0} {ttrack} {track_a > 60 ? vdd : 0} {ttrack + tline} {track_b > 60 ? vdd : 0})
vt61 dact61 0 pwl(0 {track_a > 61 ? vdd : 0} {ttrack} {track_a > 61 ? vdd : 0} {ttrack + tline} {track_b > 61 ? vdd : 0})
vt62 dact62 0 pwl(0 {track_a > 62 ? vdd : 0} {ttrack} {track_a > 62 ? vdd : 0} {ttrack + tline} {track_b > 62 ? vdd : 0})
vt63 dact63 0 pwl(0 {track_a > 63 ? vdd : 0} {ttrack} {track_a > 63 ? vdd : 0} {ttrack + tline} {track_b > 63 ? vdd : 0})
vtb0 dactb0 0 pwl(0 {track_a > 0 ? 0 : vdd} {ttrack} {track_a > 0 ? 0 : vdd} {ttrack + tline} {track_b > 0 ? 0 : vdd})
vtb1 dactb1 0 pwl(0 {track_a > 1 ? 0 : vdd} {ttrack} {track_a > 1 ? 0 : vdd} {ttrack + tline} {track_b > 1 ? 0 : vdd})
vtb2 dactb2 0 pwl(0 {track_a > 2 ? 0 : vdd} {ttrack} {track_a > 2 ? 0 : vdd} {ttrack + tline} {track_b > 2 ? 0 : vdd})
vtb3 dactb3 0 pwl(0 {track_a > 3 ? 0 : vdd} {ttrack} {track_a > 3 ? 0 : vdd} {ttrack + tline} {track_b > 3 ? 0 : vdd})
vtb4 dactb4 0 pwl(0 {track_a > 4 ? 0 : vdd} {ttrack} {track_a > 4 ? 0 : vdd} {ttrack + tline} {track_b > 4 ? 0 : vdd})
vtb5 dactb5 0 pwl(0 {track_a > 5 ? 0 : vdd} {ttrack} {track_a > 5 ? 0 : vdd} {ttrack + tline} {track_b > 5 ? 0 : vdd})
vtb6 dactb6 0 pwl(0 {track_a > 6 ? 0 : vdd} {ttrack} {track_a > 6 ? 0 : vdd} {ttrack + tline} {track_b > 6 ? 0 : vdd})
vtb7 dactb7 0 pwl(0 {track_a > 7 ? 0 : vdd} {ttrack} {track_a > 7 ? 0 : vdd} {ttrack + tline} {track_b > 7 ? 0 : vdd})
vtb8 dactb8 0 pwl(0 {track_a > 8 ? 0 : vdd} {ttrack} {track_a > 8 ? 0 : vdd} {ttrack + tline} {track_b > 8 ? 0 : vdd})
vtb9 dactb9 0 pwl(0 {track_a > 9 ? 0 : vdd} {ttrack} {track_a > 9 ? 0 : vdd} {ttrack + tline} {track_b > 9 ? 0 : vdd})
vtb10 dactb10 0 pwl(0 {track_a > 10 ? 0 : vdd} {ttrack} {track_a > 10 ? 0 : vdd} {ttrack + tline} {track_b > 10 ? 0 : vdd})
vtb11 dactb11 0 pwl(0 {track_a > 11 ? 0 : vdd} {ttrack} {track_a > 11 ? 0 : vdd} {ttrack + tline} {track_b > 11 ? 0 : vdd})
vtb12 dactb12 0 pwl(0 {track_a > 12 ? 0 : vdd} {ttrack} {track_a > 12 ? 0 : vdd} {ttrack + tline} {track_b > 12 ? 0 : vdd})
vtb13 dactb13 0 pwl(0 {track_a > 13 ? 0 : vdd} {ttrack} {track_a > 13 ? 0 : vdd} {ttrack + tline} {track_b > 13 ? 0 : vdd})
vtb14 dactb14 0 pwl(0 {track_a > 14 ? 0 : vdd} {ttrack} {track_a > 14 ? 0 : vdd} {ttrack + tline} {track_b > 14 ? 0 : vdd})
vtb15 dactb15 0 pwl(0 {track_a > 15 ? 0 : vdd} {ttrack} {track_a > 15 ? 0 : vdd} {ttrack + tline} {track_b > 15 ? 0 : vdd})
vtb16 dactb16 0 pwl(0 {track_a > 16 ? 0 : vdd} {ttrack} {track_a > 16 ? 0 : vdd} {ttrack + tline} {track_b > 16 ? 0 : vdd})
vtb17 dactb17 0 pwl(0 {track_a > 17 ? 0 : vdd} {ttrack} {track_a > 17 ? 0 : vdd} {ttrack + tline} {track_b > 17 ? 0 : vdd})
vtb18 dactb18 0 pwl(0 {track_a > 18 ? 0 : vdd} {ttrack} {track_a > 18 ? 0 : vdd} {ttrack + tline} {track_b > 18 ? 0 : vdd})
vtb19 dactb19 0 pwl(0 {track_a > 19 ? 0 : vdd} {ttrack} {track_a > 19 ? 0 : vdd} {ttrack + tline} {track_b > 19 ? 0 : vdd})
vtb20 dactb20 0 pwl(0 {track_a > 20 ? 0 : vdd} {ttrack} {track_a > 20 ? 0 : vdd} {ttrack + tline} {track_b > 20 ? 0 : vdd})
vtb21 dactb21 0 pwl(0 {track_a > 21 ? 0 : vdd} {ttrack} {track_a > 21 ? 0 : vdd} {ttrack + tline} {track_b > 21 ? 0 : vdd})
vtb22 dactb22 0 pwl(0 {track_a > 22 ? 0 : vdd} {ttrack} {track_a > 22 ? 0 : vdd} {ttrack + tline} {track_b > 22 ? 0 : vdd})
vtb23 dactb23 0 pwl(0 {track_a > 23 ? 0 : vdd} {ttrack} {track_a > 23 ? 0 : vdd} {ttrack + tline} {track_b > 23 ? 0 : vdd})
vtb24 dactb24 0 pwl(0 {track_a > 24 ? 0 : vdd} {ttrack} {track_a > 24 ? 0 : vdd} {ttrack + tline} {track_b > 24 ? 0 : vdd})
vtb25 dactb25 0 pwl(0 {track_a > 25 ? 0 : vdd} {ttrack} {track_a > 25 ? 0 : vdd} {ttrack + tline} {track_b > 25 ? 0 : vdd})
vtb26 dactb26 0 pwl(0 {track_a > 26 ? 0 : vdd} {ttrack} {track_a > 26 ? 0 : vdd} {ttrack + tline} {track_b > 26 ? 0 : vdd})
vtb27 dactb27 0 pwl(0 {track_a > 27 ? 0 : vdd} {ttrack} {track_a > 27 ? 0 : vdd} {ttrack + tline} {track_b > 27 ? 0 : vdd})
vtb28 dactb28 0 pwl(0 {track_a > 28 ? 0 : vdd} {ttrack} {track_a > 28 ? 0 : vdd} {ttrack + tline} {track_b > 28 ? 0 : vdd})
vtb29 dactb29 0 pwl(0 {track_a > 29 ? 0 : vdd} {ttrack} {track_a > 29 ? 0 : vdd} {ttrack + tline} {track_b > 29 ? 0 : vdd})
vtb30 dactb30 0 pwl(0 {track_a > 30 ? 0 : vdd} {ttrack} {track_a > 30 ? 0 : vdd} {ttrack + tline} {track_b > 30 ? 0 : vdd})
vtb31 dactb31 0 pwl(0 {track_a > 31 ? 0 : vdd} {ttrack} {track_a > 31 ? 0 : vdd} {ttrack + tline} {track_b > 31 ? 0 : vdd})
vtb32 dactb32 0 pwl(0 {track_a > 32 ? 0 : vdd} {ttrack} {track_a > 32 ? 0 : vdd} {ttrack + tline} {track_b > 32 ? 0 : vdd})
vtb33 dactb33 0 pwl(0 {track_a > 33 ? 0 : vdd} {ttrack} {track_a > 33 ? 0 : vdd} {ttrack + tline} {track_b > 33 ? 0 : vdd})
vtb34 dactb34 0 pwl(0 {track_a > 34 ? 0 : vdd} {ttrack} {track_a > 34 ? 0 : vdd} {ttrack + tline} {track_b > 34 ? 0 : vdd})
vtb35 dactb35 0 pwl(0 {track_a > 35 ? 0 : vdd} {ttrack} {track_a > 35 ? 0 : vdd} {ttrack + tline} {track_b > 35 ? 0 : vdd})
vtb36 dactb36 0 pwl(0 {track_a > 36 ? 0 : vdd} {ttrack} {track_a > 36 ? 0 : vdd} {ttrack + tline} {track_b > 36 ? 0 : vdd})
vtb37 dactb37 0 pwl(0 {track_a > 37 ? 0 : vdd} {ttrack} {track_a > 37 ? 0 : vdd} {ttrack + tline} {track_b > 37 ? 0 : vdd})
vtb38 dactb38 0 pwl(0 {track_a > 38 ? 0 : vdd} {ttrack} {track_a > 38 ? 0 : vdd} {ttrack + tline} {track_b > 38 ? 0 : vdd})
vtb39 dactb39 0 pwl(0 {track_a > 39 ? 0 : vdd} {ttrack} {track_a > 39 ? 0 : vdd} {ttrack + tline} {track_b > 39 ? 0 : vdd})
vtb40 dactb40 0 pwl(0 {track_a > 40 ? 0 : vdd} {ttrack} {track_a > 40 ? 0 : vdd} {ttrack + tline} {track_b > 40 ? 0 : vdd})
vtb41 dactb41 0 pwl(0 {track_a > 41 ? 0 : vdd} {ttrack} {track_a > 41 ? 0 : vdd} {ttrack + tline} {track_b > 41 ? 0 : vdd})
vtb42 dactb42 0 pwl(0 {track_a > 42 ? 0 : vdd} {ttrack} {track_a > 42 ? 0 : vdd} {ttrack + tline} {track_b > 42 ? 0 : vdd})
vtb43 dactb43 0 pwl(0 {track_a > 43 ? 0 : vdd} {ttrack} {track_a > 43 ? 0 : vdd} {ttrack + tline} {track_b > 43 ? 0 : vdd})
vtb44 dactb44 0 pwl(0 {track_a > 44 ? 0 : vdd} {ttrack} {track_a > 44 ? 0 : vdd} {ttrack + tline} {track_b > 44 ? 0 : vdd})
vtb45 dactb45 0 pwl(0 {track_a > 45 ? 0 : vdd} {ttrack} {track_a > 45 ? 0 : vdd} {ttrack + tline} {track_b > 45 ? 0 : vdd})
vtb46 dactb46 0 pwl(0 {track_a > 46 ? 0 : vdd} {ttrack} {track_a > 46 ? 0 : vdd} {ttrack + tline} {track_b > 46 ? 0 : vdd})
vtb47 dactb47 0 pwl(0 {track_a > 47 ? 0 : vdd} {ttrack} {track_a > 47 ? 0 : vdd} {ttrack + tline} {track_b > 47 ? 0 : vdd})
vtb48 dactb48 0 pwl(0 {track_a > 48 ? 0 : vdd} {ttrack} {track_a > 48 ? 0 : vdd} {ttrack + tline} {track_b > 48 ? 0 : vdd})
vtb49 dactb49 0 pwl(0 {track_a > 49 ? 0 : vdd} {ttrack} {track_a > 49 ? 0 : vdd} {ttrack + tline} {track_b > 49 ? 0 : vdd})
vtb50 dactb50 0 pwl(0 {track_a > 50 ? 0 : vdd} {ttrack} {track_a > 50 ? 0 : vdd} {ttrack + tline} {track_b > 50 ? 0 : vdd})
vtb51 dactb51 0 pwl(0 {track_a > 51 ? 0 : vdd} {ttrack} {track_a > 51 ? 0 : vdd} {ttrack + tline} {track_b > 51 ? 0 : vdd})
vtb52 dactb52 0 pwl(0 {track_a > 52 ? 0 : vdd} {ttrack} {track_a > 52 ? 0 : vdd} {ttrack + tline} {track_b > 52 ? 0 : vdd})
vtb53 dactb53 0 pwl(0 {track_a > 53 ? 0 : vdd} {ttrack} {track_a > 53 ? 0 : vdd} {ttrack + tline} {track_b > 53 ? 0 : vdd})
vtb54 dactb54 0 pwl(0 {track_a > 54 ? 0 : vdd} {ttrack} {track_a > 54 ? 0 : vdd} {ttrack + tline} {track_b > 54 ? 0 : vdd})
vtb55 dactb55 0 pwl(0 {track_a > 55 ? 0 : vdd} {ttrack} {track_a > 55 ? 0 : vdd} {ttrack + tline} {track_b > 55 ? 0 : vdd})
vtb56 dactb56 0 pwl(0 {track_a > 56 ? 0 : vdd} {ttrack} {track_a > 56 ? 0 : vdd} {ttrack + tline} {track_b > 56 ? 0 : vdd})
vtb57 dactb57 0 pwl(0 {track_a > 57 ? 0 : vdd} {ttrack} {track_a > 57 ? 0 : vdd} {ttrack + tline} {track_b > 57 ? 0 : vdd})
vtb58 dactb58 0 pwl(0 {track_a > 58 ? 0 : vdd} {ttrack} {track_a > 58 ? 0 : vdd} {ttrack + tline} {track_b > 58 ? 0 : vdd})
vtb59 dactb59 0 pwl(0 {track_a > 59 ? 0 : vdd} {ttrack} {track_a > 59 ? 0 : vdd} {ttrack + tline} {track_b > 59 ? 0 : vdd})
vtb60 dactb60 0 pwl(0 {track_a > 60 ? 0 : vdd} {ttrack} {track_a > 60 ? 0 : vdd} {ttrack + tline} {track_b > 60 ? 0 : vdd})
vtb61 dactb61 0 pwl(0 {track_a > 61 ? 0 : vdd} {ttrack} {track_a > 61 ? 0 : vdd} {ttrack + tline} {track_b > 61 ? 0 : vdd})
vtb62 dactb62 0 pwl(0 {track_a > 62 ? 0 : vdd} {ttrack} {track_a > 62 ? 0 : vdd} {ttrack + tline} {track_b > 62 ? 0 : vdd})
vtb63 dactb63 0 pwl(0 {track_a > 63 ? 0 : vdd} {ttrack} {track_a > 63 ? 0 : vdd} {ttrack + tline} {track_b > 63 ? 0 : vdd})

xdac dacc0 dacc1 dacc2 dacc3 dacc4 dacc5 daccb0 daccb1 daccb2 daccb3 daccb4 daccb5
+ idac dump vbf vbt vdd 0 dac
xtrack0 dact0 dact1 dact2 dact3 dact4 dact5 dact6 dact7 dact8 dact9 dact10 dact11 dact12 dact13 dact14 dact15
+ dact16 dact17 dact18 dact19 dact20 dact21 dact22 dact23 dact24 dact25 dact26 dact27 dact28 dact29 dact30 dact31
+ dactb0 dactb1 dactb2 dactb3 dactb4 dactb5 dactb6 dactb7 dactb8 dactb9 dactb10 dactb11 dactb12 dactb13 dactb14 dactb15
+ dactb16 dactb17 dactb18 dactb19 dactb20 dactb21 dactb22 dactb23 dactb24 dactb25 dactb26 dactb27 dactb28 dactb29 dactb30 dactb31
+ idac dump vbf vdd dactrack
xtrack1 dact32 dact33 dact34 dact35 dact36 dact37 dact38 dact39 dact40 dact41 dact42 dact43 dact44 dact45 dact46 dact47
+ dact48 dact49 dact50 dact51 dact52 dact53 dact54 dact55 dact56 dact57 dact58 dact59 dact60 dact61 dact62 dact63
+ dactb32 dactb33 dactb34 dactb35 dactb36 dactb37 dactb38 dactb39 dactb40 dactb41 dactb42 dactb43 dactb44 dactb45 dactb46 dactb47
+ dactb48 dactb49 dactb50 dactb51 dactb52 dactb53 dactb54 dactb55 dactb56 dactb57 dactb58 dactb59 dactb60 dactb61 dactb62 dactb63
+ idac dump vbf vdd dactrack
vdm idac ctl 0

* proportional path at its midpoint, gain code 16, inputs near the amplifier output common mode
vmid vmid 0 {vdd - 0.78}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
xv2i vmid vmid g0 g1 g2 g3 g4 ctl vbn vbp vdd 0 v2i

xring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd 0 ring
xout p1 p2 p3 clk_dcc clk_div vdd 0 outbuf

* loads as in the ring bench: corrector with the spine input, first divider with the second one as caps
xdcc clk_dcc clk_out vbn vbp vdd 0 dcc
cspine clk_out 0 500f
xdiv clk_div q qb vdd 0 div2
cq q 0 3f
cqb qb 0 3f

* start-up kick, since the operating point is a balanced ring
ikick p1 0 pulse(0 200u 0 20p 20p 200p 1)

.save v(clk_div) v(ctl)
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the lagging arrivals, from the earliest line
let coarse_after_track = skew_lines - skew_coarse

* 200 steps a cycle at 1.2 GHz
let tmax = 1 / 1.2e9 / 200

* One run each, from state a to state b at tevent. The re-centring across the
* largest carry goes from coarse 31 and track 56 to coarse 32 and track 25.
* track: one tracking step at coarse 31, 1023 to 1024
* lead: coarse bit 5 first, bits 0 to 4 skew_coarse later and the tracking cells
* last, so the coarse code reads 63 and then 32 with track 56
* lag: the tracking cells first, then bits 0 to 4 and coarse bit 5 last, so the
* coarse code reads 31 with track 25 and then 0
* even: every line together, the coarse step alone
foreach event track lead lag even
  strcmp one_step $event track
  strcmp carry_first $event lead
  strcmp carry_last $event lag
  alterparam dcarry = 0
  alterparam dcoarse = 0
  alterparam dtrack = 0
  if $one_step eq 0
    alterparam coarse_a = 31
    alterparam track_a = 31
    alterparam coarse_b = 31
    alterparam track_b = 32
  else
    alterparam coarse_a = 31
    alterparam track_a = 56
    alterparam coarse_b = 32
    alterparam track_b = 25
  end
  if $carry_first eq 0
    alterparam dcoarse = $&skew_coarse
    alterparam dtrack = $&skew_lines
  end
  if $carry_last eq 0
    alterparam dcoarse = $&coarse_after_track
    alterparam dcarry = $&skew_lines
  end
  reset
  tran $&tmax $&tstop 0 $&tmax
  let n = length(time)
  if n lt 1000
    echo "dac_ring: run $event stopped after $&n points"
    quit 1
  end
  let tend = time[n - 1]
  if tend lt tstop * 0.999
    echo "dac_ring: run $event ended at $&tend s"
    quit 1
  end
  wrdata dac_ring_{$event}.txt v(clk_div) v(ctl)
  echo "dac_ring: run $event written"
end
echo "$&vsup $&tevent" > dac_ring_setup.txt
.endc
.end
