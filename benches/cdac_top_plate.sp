Top-plate parasitic capacitance of the drawn array alone
.option num_threads=1

* The top plate is driven through 1 kOhm, and every bottom plate, vref included, is held by a
* second source through 10 Ohm, each through its own ammeter. The nine switched groups carry 511
* units, so the array is their admittance times 512/511. Whatever else the top plate draws goes to
* the substrate and, through the wiring, to the ring and to vref, and all of it dilutes the steps
* as top-plate parasitics do.
vtop top_source 0 dc {vcm} ac 1
rtop top_source top 1k
vbottom bottom_source 0 dc {vref}
rbottom bottom_source bottom 10
vb8 bottom b8 0
vb7 bottom b7 0
vb6 bottom b6 0
vb5 bottom b5 0
vb4 bottom b4 0
vb3 bottom b3 0
vb2 bottom b2 0
vb1 bottom b1 0
vb0 bottom b0 0
vbterm bottom vref 0

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref sar_cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let across = v(top) - v(bottom)
let groups = i(vb8) + i(vb7) + i(vb6) + i(vb5) + i(vb4) + i(vb3) + i(vb2) + i(vb1) + i(vb0)
let switched = -imag(groups / across) / omega
let to_vref = -imag(i(vbterm) / across) / omega
let into_top = (v(top_source) - v(top)) / 1k
let to_ground = imag((into_top + groups + i(vbterm)) / v(top)) / omega
let array = switched * 512 / 511
let parasitic = to_vref + to_ground - switched / 511
let array_pf = 1e12 * array
let cp_pct = 100 * parasitic / array
echo "array_pf = $&array_pf"
echo "cp_pct = $&cp_pct"
.endc
.end
