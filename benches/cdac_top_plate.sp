Top-plate parasitic capacitance of the drawn array alone
.option num_threads=1

* The top plate is driven and every bottom plate, vref included, is held by a second source. The
* nine switched groups carry 511 units, so the array is their current times 512/511. Whatever else
* the top plate draws goes to the substrate and, through the wiring, to the ring and to vref, and
* all of it dilutes the steps as top-plate parasitics do.
vtop top 0 dc {vcm} ac 1
vbottom bottom 0 dc {vref}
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
let switched = -imag(i(vb8) + i(vb7) + i(vb6) + i(vb5) + i(vb4) + i(vb3) + i(vb2) + i(vb1) + i(vb0))
let array = switched * 512 / 511
let total = -imag(i(vtop))
let array_pf = 1e12 * array / (2 * pi * 1e6)
let cp_pct = 100 * (total - array) / array
echo "array_pf = $&array_pf"
echo "cp_pct = $&cp_pct"
.endc
.end
