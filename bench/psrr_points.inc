* supply rejection of V_REF, 1 Hz to 10 MHz, written to psrr_curve.txt
* Needs the AC stimulus on the supply node vdd, and wr_singlescale. The sweep is run
* here so that it covers exactly the range of the curve, and the figures are points
* 60, 100, 120 and 140 of the grid (1 kHz, 100 kHz, 1 MHz and 10 MHz).
ac dec 20 1 10meg
let rejection_db = -db(v(vref) / v(vdd))
let curve_count = length(rejection_db)
let curve_first = real(frequency[0])
let curve_last = real(frequency[curve_count - 1])

* grid and checks
let curve_ok = 0
if abs(curve_first - 1) lt 1e-9 and abs(curve_last / 1e7 - 1) lt 1e-9 and curve_count eq 141
  if abs(real(frequency[60]) / 1e3 - 1) lt 1e-9 and abs(real(frequency[100]) / 1e5 - 1) lt 1e-9 and abs(real(frequency[120]) / 1e6 - 1) lt 1e-9
    let curve_ok = 1
  end
end

if curve_ok eq 1
  wrdata psrr_curve.txt rejection_db
  let psrr_1khz_db = rejection_db[60]
  let psrr_100khz_db = rejection_db[100]
  let psrr_1mhz_db = rejection_db[120]
  let psrr_10mhz_db = rejection_db[140]
  print psrr_1khz_db
  print psrr_100khz_db
  print psrr_1mhz_db
  print psrr_10mhz_db
else
  echo "Error: no supply rejection from 1 Hz to 10 MHz: $&curve_count points from $&curve_first to $&curve_last Hz"
  quit 1
end
