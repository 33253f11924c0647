* critical read path of the macro: row 15, column 15, the replica and the timing
* Column 15 and row 15 are the critical pair. The schematic carries wire capacitance but no wire
* resistance, so no column is electrically farther than another in it; column 15 sits at the far end
* of the word line and the SE line from their drivers, and row 15 at the far end of the predecode
* lines, which makes them the latest once resistance is extracted.
* Every block on the path is the product's own leaf cell. The rest of the macro is a load of the same
* kit devices at the same sizes, so each shared net keeps the gates it drives in the whole macro. The
* idle word lines of column 15 are held low as their drivers hold them.

* The chain bench shares both halves and puts an inverter chain in place of the replica. The replica
* stays between them, so the flattened deck, and with it each sample's mismatch draws, is unchanged.
.include read_rows.inc

* replica column and SE driver
xreplica rbl rwl preb tms0 tms0b tms1 tms1b vdda vdd 0 replica
xse rbl wenl preb se det vdd 0 se_driver

.include read_column.inc

* the address latches hold row 15, and the column's and the row's other cells a checkerboard
.ic v(xa0.store)={vdd} v(xa1.store)={vdd} v(xa2.store)={vdd} v(xa3.store)={vdd}
.ic v(xr0c15.q)={1*vdd} v(xr0c15.qb)={0*vdd}
.ic v(xr1c15.q)={0*vdd} v(xr1c15.qb)={1*vdd}
.ic v(xr2c15.q)={1*vdd} v(xr2c15.qb)={0*vdd}
.ic v(xr3c15.q)={0*vdd} v(xr3c15.qb)={1*vdd}
.ic v(xr4c15.q)={1*vdd} v(xr4c15.qb)={0*vdd}
.ic v(xr5c15.q)={0*vdd} v(xr5c15.qb)={1*vdd}
.ic v(xr6c15.q)={1*vdd} v(xr6c15.qb)={0*vdd}
.ic v(xr7c15.q)={0*vdd} v(xr7c15.qb)={1*vdd}
.ic v(xr8c15.q)={1*vdd} v(xr8c15.qb)={0*vdd}
.ic v(xr9c15.q)={0*vdd} v(xr9c15.qb)={1*vdd}
.ic v(xr10c15.q)={1*vdd} v(xr10c15.qb)={0*vdd}
.ic v(xr11c15.q)={0*vdd} v(xr11c15.qb)={1*vdd}
.ic v(xr12c15.q)={1*vdd} v(xr12c15.qb)={0*vdd}
.ic v(xr13c15.q)={0*vdd} v(xr13c15.qb)={1*vdd}
.ic v(xr14c15.q)={1*vdd} v(xr14c15.qb)={0*vdd}
.ic v(xload_wl15_c0.q)={0*vdd} v(xload_wl15_c0.qb)={1*vdd}
.ic v(xload_wl15_c1.q)={1*vdd} v(xload_wl15_c1.qb)={0*vdd}
.ic v(xload_wl15_c2.q)={0*vdd} v(xload_wl15_c2.qb)={1*vdd}
.ic v(xload_wl15_c3.q)={1*vdd} v(xload_wl15_c3.qb)={0*vdd}
.ic v(xload_wl15_c4.q)={0*vdd} v(xload_wl15_c4.qb)={1*vdd}
.ic v(xload_wl15_c5.q)={1*vdd} v(xload_wl15_c5.qb)={0*vdd}
.ic v(xload_wl15_c6.q)={0*vdd} v(xload_wl15_c6.qb)={1*vdd}
.ic v(xload_wl15_c7.q)={1*vdd} v(xload_wl15_c7.qb)={0*vdd}
.ic v(xload_wl15_c8.q)={0*vdd} v(xload_wl15_c8.qb)={1*vdd}
.ic v(xload_wl15_c9.q)={1*vdd} v(xload_wl15_c9.qb)={0*vdd}
.ic v(xload_wl15_c10.q)={0*vdd} v(xload_wl15_c10.qb)={1*vdd}
.ic v(xload_wl15_c11.q)={1*vdd} v(xload_wl15_c11.qb)={0*vdd}
.ic v(xload_wl15_c12.q)={0*vdd} v(xload_wl15_c12.qb)={1*vdd}
.ic v(xload_wl15_c13.q)={1*vdd} v(xload_wl15_c13.qb)={0*vdd}
.ic v(xload_wl15_c14.q)={0*vdd} v(xload_wl15_c14.qb)={1*vdd}
