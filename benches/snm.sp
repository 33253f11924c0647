read snm of the bitcell
.include cells/bitcell.sp

vdd vdd 0 {vdd}
vu u 0 0

* half cells at read bias
* Each copy of the bitcell has one storage node forced from the bench, which breaks its loop and leaves
* the other half as the curve under test. The forcing sources follow Seevinck's rotated axes, so u walks
* along the diagonal x - y of the butterfly plane (x = qb, y = q).
xleft vdd vdd vdd vdd 0 bitcell
xright vdd vdd vdd vdd 0 bitcell
bleft xleft.qb 0 v = 1.41421356*v(u) + v(xleft.q)
bright xright.q 0 v = v(xright.qb) - 1.41421356*v(u)

* side of the square between the curves at each u
bside side 0 v = (v(xleft.qb) + v(xleft.q) - v(xright.qb) - v(xright.q)) / 2

.dc vu {-vdd/1.41421356} {vdd/1.41421356} 5m

* benches/snm_post.py takes the eyes from the table.
.control
run

* butterfly curves, x = qb and y = q, as a table in the run folder
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(xleft.qb) v(xleft.q) v(xright.qb) v(xright.q)
.endc
.end
