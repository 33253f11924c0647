blanktrack device thresholds at read bias
* run with --schematic, so the device names below survive

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
op
let access = @m.xcell.xpgr.msky130_fd_pr__nfet_01v8[vth]*1000
let pulldown = @m.xcell.xpdr.msky130_fd_pr__nfet_01v8[vth]*1000
let pullup = @m.xcell.xpul.msky130_fd_pr__pfet_01v8[vth]*1000
echo "vth_access_mv = $&access"
echo "vth_pulldown_mv = $&pulldown"
echo "vth_pullup_mv = $&pullup"
.endc
.end
