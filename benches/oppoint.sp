read path at its operating point, for the replica sizing function
.include cells/decoder.sp
* run with --schematic, so the device names below survive

vdd vdd 0 {vdd}

* cell reads from the array's own bitcell, storing 0 on its BL side, BLB at the supply
vbl0 vdd bl0 0
vwl wl 0 {vdd}
xread0 bl0 vdd wl vdd 0 bitcell
.nodeset v(xread0.q)=0 v(xread0.qb)={vdd}

* the same cell against its word line's level
vbw35 vdd bw35 0
vww35 ww35 0 {0.35*vdd}
xread35 bw35 vdd ww35 vdd 0 bitcell
vbw45 vdd bw45 0
vww45 ww45 0 {0.45*vdd}
xread45 bw45 vdd ww45 vdd 0 bitcell
vbw55 vdd bw55 0
vww55 ww55 0 {0.55*vdd}
xread55 bw55 vdd ww55 vdd 0 bitcell
vbw65 vdd bw65 0
vww65 ww65 0 {0.65*vdd}
xread65 bw65 vdd ww65 vdd 0 bitcell
vbw75 vdd bw75 0
vww75 ww75 0 {0.75*vdd}
xread75 bw75 vdd ww75 vdd 0 bitcell
vbw90 vdd bw90 0
vww90 ww90 0 {0.9*vdd}
xread90 bw90 vdd ww90 vdd 0 bitcell
.nodeset v(xread35.q)=0 v(xread35.qb)={vdd} v(xread45.q)=0 v(xread45.qb)={vdd}
.nodeset v(xread55.q)=0 v(xread55.qb)={vdd} v(xread65.q)=0 v(xread65.qb)={vdd}
.nodeset v(xread75.q)=0 v(xread75.qb)={vdd} v(xread90.q)=0 v(xread90.qb)={vdd}

* and with its bitline at 0.6 of the supply and at the detector's trip, as a replica cell sees RBL
vbwl60 bwl60 0 {0.6*vdd}
xreadbl60 bwl60 vdd wl vdd 0 bitcell
etrip btsrc 0 trip 0 1
vbtrip btsrc btrip 0
xreadtrip btrip vdd wl vdd 0 bitcell
.nodeset v(xreadbl60.q)=0 v(xreadbl60.qb)={vdd} v(xreadtrip.q)=0 v(xreadtrip.qb)={vdd}

* the decoder with row 15 selected: word line and replica word line held at a fraction of the supply,
* drivers on (word-line-off low) and then off (word-line-off high)
* The decoder has its own supply, off while the cells are read: its operating point takes gmin stepping at
* ff, which drops the cells' nodesets and leaves them flipped or half way.
vdec vdec 0 0
ewu10 wu10s 0 vdec 0 0.1
vwu10 wu10s wu10 0
eru10 ru10s 0 vdec 0 0.1
vru10 ru10s ru10 0
xdu10 vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wu10 ru10 vdec 0 decoder
ewu50 wu50s 0 vdec 0 0.5
vwu50 wu50s wu50 0
eru50 ru50s 0 vdec 0 0.5
vru50 ru50s ru50 0
xdu50 vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wu50 ru50 vdec 0 decoder
ewu80 wu80s 0 vdec 0 0.8
vwu80 wu80s wu80 0
eru80 ru80s 0 vdec 0 0.8
vru80 ru80s ru80 0
xdu80 vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wu80 ru80 vdec 0 decoder
ewd20 wd20s 0 vdec 0 0.2
vwd20 wd20s wd20 0
xdd20 vdec 0 vdec 0 vdec 0 vdec 0 vdec vdec vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wd20 rd20 vdec 0 decoder
ewd50 wd50s 0 vdec 0 0.5
vwd50 wd50s wd50 0
xdd50 vdec 0 vdec 0 vdec 0 vdec 0 vdec vdec vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wd50 rd50 vdec 0 decoder
ewd80 wd80s 0 vdec 0 0.8
vwd80 wd80s wd80 0
xdd80 vdec 0 vdec 0 vdec 0 vdec 0 vdec vdec vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wd80 rd80 vdec 0 decoder

* capacitance probes on the decoder's nodes, each in its own copy
ecwu cwus 0 vdec 0 0.5
vcwu cwus cwu 0 ac 1
xpwu vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cwu pwur vdec 0 decoder
ecwd cwds 0 vdec 0 0.5
vcwd cwds cwd 0 ac 1
xpwd vdec 0 vdec 0 vdec 0 vdec 0 vdec vdec vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cwd pwdr vdec 0 decoder
ecrw crws 0 vdec 0 0.5
vcrw crws crw 0 ac 1
xprw vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 prww crw vdec 0 decoder
vcwo cwo 0 0 ac 1
xpwo vdec 0 vdec 0 vdec 0 vdec 0 vdec cwo 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pwow pwor vdec 0 decoder
vcdd cdd 0 0 ac 1
xpdd vdec 0 vdec 0 vdec 0 vdec 0 vdec 0 cdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pddw pddr vdec 0 decoder

* a cell's two access gates on a word line
vcrg crg 0 {vdd/2} ac 1
xcrg vdd vdd crg vdd 0 bitcell
.nodeset v(xcrg.q)=0 v(xcrg.qb)={vdd}

* detector inverter with its input tied to its output, which sits at the trip point
xdn trip trip 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector devices with the input past the trip by the overdrive step, output at mid-rail
epast past 0 trip 0 1
vpast past gpast 0.1
vmid mid 0 {vdd/2}
xsn mid gpast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp mid gpast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gates, on, with a small current drawn through them at mid-rail and at the supply
vtgmid tgmid 0 {vdd/2}
xtnm tgmid vdd tgmido 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtpm tgmid 0 tgmido vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
itgmid tgmido 0 5u
xtnh vdd vdd tghigho 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtph vdd 0 tghigho vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
itghigh tghigho 0 5u

* saturation current of 1 um devices
vidn vdd dn 0
xidn dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vidp dp 0 0
xidp dp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitance probes, each node on its own source, read from a 100 MHz ac run
* MOS capacitor, gate at the trip and at the supply
ect ctsrc 0 trip 0 1
vct ctsrc ct 0 ac 1
xct 0 ct 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcv cv 0 {vdd} ac 1
xcv 0 cv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a 1 um switch pair seen from RBL, off, and on with both its sides on the probe; shared drain on the
* RBL side as the replica column draws it
vcso cso 0 {vdd} ac 1
vcsol csol 0 {vdd}
xcson cso 0 csol 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xcsop cso vdd csol vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
vcsn csn 0 {vdd} ac 1
xcsnn csn vdd csn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xcsnp csn 0 csn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* gates of 1 um devices, on
vcgn cgn 0 {vdd} ac 1
xcgn 0 cgn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcgp cgp 0 0 ac 1
xcgp vdd cgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drains of 1 um devices, off, at mid-rail: with the drain at its source's level BSIM4 picks source and
* drain by the sign of a vanishing Vds, and the pfet's figure moved by 6 % with the matrix order
vcdn cdn 0 {vdd/2} ac 1
xcdn cdn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcdp cdp 0 {vdd/2} ac 1
xcdp cdp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* a cell's BL side on a bitline at the supply, read and idle
vcon con 0 {vdd} ac 1
xcellon con vdd wl vdd 0 bitcell
vcoff coff 0 {vdd} ac 1
xcelloff coff vdd 0 vdd 0 bitcell
.nodeset v(xcellon.q)=0 v(xcellon.qb)={vdd} v(xcelloff.q)=0 v(xcelloff.qb)={vdd}

* one column's bitline with its 16 cells, row 0 read, precharge off, SE low
* the other cells hold 1 on this side, so their access devices see q at the supply
vcbl cbl 0 {vdd} ac 1
vcblb cblb 0 {vdd}
vwl0 wl0 0 {vdd}
xcell0 cbl cblb wl0 vdd 0 bitcell
xcell1 cbl cblb 0 vdd 0 bitcell
xcell2 cbl cblb 0 vdd 0 bitcell
xcell3 cbl cblb 0 vdd 0 bitcell
xcell4 cbl cblb 0 vdd 0 bitcell
xcell5 cbl cblb 0 vdd 0 bitcell
xcell6 cbl cblb 0 vdd 0 bitcell
xcell7 cbl cblb 0 vdd 0 bitcell
xcell8 cbl cblb 0 vdd 0 bitcell
xcell9 cbl cblb 0 vdd 0 bitcell
xcell10 cbl cblb 0 vdd 0 bitcell
xcell11 cbl cblb 0 vdd 0 bitcell
xcell12 cbl cblb 0 vdd 0 bitcell
xcell13 cbl cblb 0 vdd 0 bitcell
xcell14 cbl cblb 0 vdd 0 bitcell
xcell15 cbl cblb 0 vdd 0 bitcell
.nodeset v(xcell0.q)=0 v(xcell0.qb)={vdd}
.nodeset v(xcell1.q)={vdd} v(xcell2.q)={vdd} v(xcell3.q)={vdd} v(xcell4.q)={vdd} v(xcell5.q)={vdd}
.nodeset v(xcell6.q)={vdd} v(xcell7.q)={vdd} v(xcell8.q)={vdd} v(xcell9.q)={vdd} v(xcell10.q)={vdd}
.nodeset v(xcell11.q)={vdd} v(xcell12.q)={vdd} v(xcell13.q)={vdd} v(xcell14.q)={vdd} v(xcell15.q)={vdd}
xcolumn cbl cblb vdd 0 0 vdd 0 column
xsense cbl cblb 0 sao saob vdd 0 sense_amp
cwire cbl 0 9.6f

.control
set num_threads=1
op
let supply = v(vdd)
echo "vdd_v = $&supply"
set supply = $&supply

let icell = i(vbl0)*1e6
echo "icell_ua = $&icell"
let icw35 = i(vbw35)*1e6
echo "icell_wl35_ua = $&icw35"
let icw45 = i(vbw45)*1e6
echo "icell_wl45_ua = $&icw45"
let icw55 = i(vbw55)*1e6
echo "icell_wl55_ua = $&icw55"
let icw65 = i(vbw65)*1e6
echo "icell_wl65_ua = $&icw65"
let icw75 = i(vbw75)*1e6
echo "icell_wl75_ua = $&icw75"
let icw90 = i(vbw90)*1e6
echo "icell_wl90_ua = $&icw90"
let icbl60 = abs(i(vbwl60))*1e6
echo "icell_bl60_ua = $&icbl60"
let ictrip = i(vbtrip)*1e6
echo "icell_trip_ua = $&ictrip"
let trip = v(trip)
echo "vtrip_v = $&trip"
let overdrive = v(trip) - v(gpast)
echo "det_overdrive_step_v = $&overdrive"
let nw = @m.xsn.msky130_fd_pr__nfet_01v8[w]*1e6
let nl = @m.xsn.msky130_fd_pr__nfet_01v8[l]*1e6
let pw = @m.xsp.msky130_fd_pr__pfet_01v8[w]*1e6
let pl = @m.xsp.msky130_fd_pr__pfet_01v8[l]*1e6
echo "det_n_w_um = $&nw"
echo "det_n_l_um = $&nl"
echo "det_p_w_um = $&pw"
echo "det_p_l_um = $&pl"
let nid = @m.xsn.msky130_fd_pr__nfet_01v8[id]*1e6
let nvgs = @m.xsn.msky130_fd_pr__nfet_01v8[vgs]
let nvth = @m.xsn.msky130_fd_pr__nfet_01v8[vth]
let ngm = @m.xsn.msky130_fd_pr__nfet_01v8[gm]*1e6
let ngds = @m.xsn.msky130_fd_pr__nfet_01v8[gds]*1e6
echo "det_n_id_ua = $&nid"
echo "det_n_vgs_v = $&nvgs"
echo "det_n_vth_v = $&nvth"
echo "det_n_gm_us = $&ngm"
echo "det_n_gds_us = $&ngds"
let pid = abs(@m.xsp.msky130_fd_pr__pfet_01v8[id])*1e6
let pvgs = abs(@m.xsp.msky130_fd_pr__pfet_01v8[vgs])
let pvth = abs(@m.xsp.msky130_fd_pr__pfet_01v8[vth])
let pgm = abs(@m.xsp.msky130_fd_pr__pfet_01v8[gm])*1e6
let pgds = abs(@m.xsp.msky130_fd_pr__pfet_01v8[gds])*1e6
echo "det_p_id_ua = $&pid"
echo "det_p_vgs_v = $&pvgs"
echo "det_p_vth_v = $&pvth"
echo "det_p_gm_us = $&pgm"
echo "det_p_gds_us = $&pgds"

let ronmid = (v(tgmid) - v(tgmido))/5e-6
let ronhigh = (v(vdd) - v(tghigho))/5e-6
let switchw = @m.xtnm.msky130_fd_pr__nfet_01v8[w]*1e6
echo "switch_w_um = $&switchw"
echo "ron_mid_ohm = $&ronmid"
echo "ron_high_ohm = $&ronhigh"

let idn = i(vidn)*1e6
let idp = i(vidp)*1e6
echo "idsat_n_ua_per_um = $&idn"
echo "idsat_p_ua_per_um = $&idp"

ac lin 1 100meg 100meg
let scale = -1e15/(2*pi*100e6)
let area = @m.xct.msky130_fd_pr__nfet_01v8[w]*@m.xct.msky130_fd_pr__nfet_01v8[l]*1e12
let ct = imag(i(vct))*scale/area
let cv = imag(i(vcv))*scale/area
echo "cunit_trip_ff_per_um2 = $&ct"
echo "cunit_vdd_ff_per_um2 = $&cv"
let cgn = imag(i(vcgn))*scale
let cgp = imag(i(vcgp))*scale
let cdn = imag(i(vcdn))*scale
let cdp = imag(i(vcdp))*scale
echo "cgate_n_ff_per_um = $&cgn"
echo "cgate_p_ff_per_um = $&cgp"
echo "cdrain_n_ff_per_um = $&cdn"
echo "cdrain_p_ff_per_um = $&cdp"
let cso = imag(i(vcso))*scale
let csn = imag(i(vcsn))*scale
echo "cswitch_off_ff_per_um = $&cso"
echo "cswitch_on_ff_per_um = $&csn"
let con = imag(i(vcon))*scale
let coff = imag(i(vcoff))*scale
let cbl = imag(i(vcbl))*scale
echo "caccess_on_ff = $&con"
echo "caccess_off_ff = $&coff"
echo "cbl_ff = $&cbl"
let crow_cell = imag(i(vcrg))*scale
echo "crow_cell_ff = $&crow_cell"
alter vdec dc = $supply
op
let iwu10 = abs(i(vwu10))*1e6
echo "wl_up10_ua = $&iwu10"
let iru10 = abs(i(vru10))*1e6
echo "rwl_up10_ua = $&iru10"
let iwu50 = abs(i(vwu50))*1e6
echo "wl_up50_ua = $&iwu50"
let iru50 = abs(i(vru50))*1e6
echo "rwl_up50_ua = $&iru50"
let iwu80 = abs(i(vwu80))*1e6
echo "wl_up80_ua = $&iwu80"
let iru80 = abs(i(vru80))*1e6
echo "rwl_up80_ua = $&iru80"
let iwd20 = abs(i(vwd20))*1e6
echo "wl_down20_ua = $&iwd20"
let iwd50 = abs(i(vwd50))*1e6
echo "wl_down50_ua = $&iwd50"
let iwd80 = abs(i(vwd80))*1e6
echo "wl_down80_ua = $&iwd80"
ac lin 1 100meg 100meg
let scale = -1e15/(2*pi*100e6)
let cwl_up = imag(i(vcwu))*scale
echo "cwl_up_ff = $&cwl_up"
let cwl_off = imag(i(vcwd))*scale
echo "cwl_off_ff = $&cwl_off"
let crwl = imag(i(vcrw))*scale
echo "crwl_ff = $&crwl"
let cwloff = imag(i(vcwo))*scale
echo "cwloff_ff = $&cwloff"
let cdet = imag(i(vcdd))*scale
echo "cdet_ff = $&cdet"
.endc
.end
