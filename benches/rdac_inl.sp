RDAC integral nonlinearity from an operating point

* supply and static controls
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
renr high enr 100
rselm low selm 100
rsell low sell 100

* hold the tree at code 128
rd7 high d7 100
rd6 low d6 100
rd5 low d5 100
rd4 low d4 100
rd3 low d3 100
rd2 low d2 100
rd1 low d1 100
rd0 low d0 100

* drive VT through the top switch, selects open
xref vdd vt sense enr selm sell 0 rref
rsense sense 0 100k

* DAC with the comparator's input as 2 pF
xdac vt vdac d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 rdac
cload vdac 0 2p

.control
op

* read every tap against VT
let top = v(vt)
let worst = 0
let count = 0
let c = 1
while c <= 255
  let error = abs(256*v(xdac.tap$&c)/top - c)
  if error > worst
    let worst = error
  end
  let count = count + 1
  let c = c + 1
end
let inl_lsb = worst

* A VT far from the supply means the top switch or the operating point failed, so no figure is printed.
let droop = 1 - top/v(vdd)
let mid = 256*v(xdac.tap128)/top
echo "taps read $&count, VT droop $&droop, tap 128 at $&mid LSB"
if count = 255 & droop < 0.01 & abs(mid - 128) < 2
  echo "inl_lsb = $&inl_lsb"
else
  echo "check failed, no figure"
end
.endc

.end
