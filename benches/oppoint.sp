read path at its operating point, for the replica sizing function
* run with --schematic, so the device names below survive

vdd vdd 0 {vdd}

* cell read stack, bitline and word line at the supply
vbl0 vdd bl0 0
vwl wl 0 {vdd}
vqb qb 0 {vdd}
xpg0 bl0 wl q0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd0 q0 qb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* the same stack with one gate lowered by a step, as a threshold raised by it
vbl1 vdd bl1 0
vwl1 wl1 0 {vdd-0.01}
xpg1 bl1 wl1 q1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 q1 qb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
vbl2 vdd bl2 0
vqb2 qb2 0 {vdd-0.01}
xpg2 bl2 wl q2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 q2 qb2 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* replica cell, storage tied to hold 0, replica bitline at the supply and at the detector's trip
vrbl0 vdd rbl0 0
xrpg0 rbl0 wl r0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpd0 r0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrpu0 r0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
erbl1 rbl1s 0 trip 0 1
vrbl1 rbl1s rbl1 0
xrpg1 rbl1 wl r1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpd1 r1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xrpu1 r1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* MOS capacitor, gate at 0 V, at the trip and at the supply
vcz cz 0 0 ac 1
xcz 0 cz 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ect ctsrc 0 trip 0 1
vct ctsrc ct 0 ac 1
xct 0 ct 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcv cv 0 {vdd} ac 1
xcv 0 cv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gates of 1 um devices, on
vcgn cgn 0 {vdd} ac 1
xcgn 0 cgn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcgp cgp 0 0 ac 1
xcgp vdd cgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drains of 1 um devices, off, at the supply
vcdn cdn 0 {vdd} ac 1
xcdn cdn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcdp cdp 0 {vdd} ac 1
xcdp cdp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* access drains on a bitline at the supply, cell read and cell idle
vcon con 0 {vdd} ac 1
xcon con wl qon 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpd qon qb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
vcoff coff 0 {vdd} ac 1
xcoff coff 0 qoff 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopd qoff qb 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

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

let icell = i(vbl0)*1e6
let slope_access = (i(vbl0) - i(vbl1))/i(vbl0)/0.01
let slope_pulldown = (i(vbl0) - i(vbl2))/i(vbl0)/0.01
echo "icell_ua = $&icell"
echo "icell_slope_access_per_v = $&slope_access"
echo "icell_slope_pulldown_per_v = $&slope_pulldown"

let irep = i(vrbl0)*1e6
let irep_trip = i(vrbl1)*1e6
echo "irep_ua = $&irep"
echo "irep_trip_ua = $&irep_trip"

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
let nvds = @m.xsn.msky130_fd_pr__nfet_01v8[vds]
let nvth = @m.xsn.msky130_fd_pr__nfet_01v8[vth]
let ngm = @m.xsn.msky130_fd_pr__nfet_01v8[gm]*1e6
let ngds = @m.xsn.msky130_fd_pr__nfet_01v8[gds]*1e6
echo "det_n_id_ua = $&nid"
echo "det_n_vgs_v = $&nvgs"
echo "det_n_vds_v = $&nvds"
echo "det_n_vth_v = $&nvth"
echo "det_n_gm_us = $&ngm"
echo "det_n_gds_us = $&ngds"
let pid = abs(@m.xsp.msky130_fd_pr__pfet_01v8[id])*1e6
let pvgs = abs(@m.xsp.msky130_fd_pr__pfet_01v8[vgs])
let pvds = abs(@m.xsp.msky130_fd_pr__pfet_01v8[vds])
let pvth = abs(@m.xsp.msky130_fd_pr__pfet_01v8[vth])
let pgm = abs(@m.xsp.msky130_fd_pr__pfet_01v8[gm])*1e6
let pgds = abs(@m.xsp.msky130_fd_pr__pfet_01v8[gds])*1e6
echo "det_p_id_ua = $&pid"
echo "det_p_vgs_v = $&pvgs"
echo "det_p_vds_v = $&pvds"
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
let area = @m.xcz.msky130_fd_pr__nfet_01v8[w]*@m.xcz.msky130_fd_pr__nfet_01v8[l]*1e12
let length = @m.xcz.msky130_fd_pr__nfet_01v8[l]*1e6
let cz = imag(i(vcz))*scale/area
let ct = imag(i(vct))*scale/area
let cv = imag(i(vcv))*scale/area
echo "cunit_l_um = $&length"
echo "cunit_zero_ff_per_um2 = $&cz"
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
let con = imag(i(vcon))*scale
let coff = imag(i(vcoff))*scale
let cbl = imag(i(vcbl))*scale
echo "caccess_on_ff = $&con"
echo "caccess_off_ff = $&coff"
echo "cbl_ff = $&cbl"
.endc
.end
