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

* The curves cross three times in a stable cell, and the two eyes lie on either side of the middle
* crossing, out to its neighbours. A cell that a read upsets has no such pair, and the wide gaps beyond
* its crossings are no eyes, so each lobe is searched between crossings only and a missing lobe counts
* as no margin.
.control
run
let side = v(side)
let count = length(side)
let middle = count / 2
let crossings = 0
let centre = -1
let before = -1
let after = -1
let index = 1
while index < count
  if ((side[index] >= 0) & (side[index - 1] < 0)) | ((side[index] < 0) & (side[index - 1] >= 0))
    let crossings = crossings + 1
    if (centre < 0) | (abs(index - middle) < abs(centre - middle))
      let centre = index
    end
  end
  let index = index + 1
end
let index = 1
while index < count
  if ((side[index] >= 0) & (side[index - 1] < 0)) | ((side[index] < 0) & (side[index - 1] >= 0))
    if index < centre
      let before = index
    end
    if (index > centre) & (after < 0)
      let after = index
    end
  end
  let index = index + 1
end
let lobe_one = 0
let lobe_two = 0
if (before >= 0) & (centre > before)
  let lobe_one = vecmax(abs(side[before, centre - 1]))
end
if (after >= 0) & (after > centre)
  let lobe_two = vecmax(abs(side[centre, after - 1]))
end
let read_snm_mv = 1000 * lobe_one
if lobe_two < lobe_one
  let read_snm_mv = 1000 * lobe_two
end
echo "crossings = $&crossings"
echo "lobe_one = $&lobe_one"
echo "lobe_two = $&lobe_two"
echo "read_snm_mv = $&read_snm_mv"

* butterfly curves, x = qb and y = q, also as a table in the run folder for the datasheet's plot
print v(xleft.qb) v(xleft.q) v(xright.qb) v(xright.q)
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(xleft.qb) v(xleft.q) v(xright.qb) v(xright.q)
.endc
.end
