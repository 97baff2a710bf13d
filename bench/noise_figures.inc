* output noise of V_REF, 10 Hz to 100 kHz
* Needs the supply source vdd. The sweep is run here so that it covers exactly the
* band that the figures are defined on: the total in uV rms and the densities at
* 10 Hz, 1 kHz and 100 kHz in nV/sqrt(Hz), points 0, 40 and 80 of the grid.
noise v(vref) vdd dec 20 10 100k
let noise_total = onoise_total
set noise_total = "$&noise_total"
setplot previous
let noise_count = length(onoise_spectrum)
let noise_first = real(frequency[0])
let noise_last = real(frequency[noise_count - 1])

* every density positive, and the total against the spectrum's own trapezoid sum
* A device with negative thermal noise (the kit's fully-on nfet_g5v0d10v5) can pull the sum below zero.
let noise_positive = 1
let noise_sum = 0
let noise_index = 1
while noise_index lt noise_count
  if onoise_spectrum[noise_index] gt 0 and onoise_spectrum[noise_index - 1] gt 0
    let noise_step = real(frequency[noise_index] - frequency[noise_index - 1])
    let noise_sum = noise_sum + noise_step * (onoise_spectrum[noise_index]^2 + onoise_spectrum[noise_index - 1]^2) / 2
  else
    let noise_positive = 0
  end
  let noise_index = noise_index + 1
end
let noise_ratio = sqrt(noise_sum) / $noise_total

* grid and checks
let noise_ok = 0
if abs(noise_first / 10 - 1) lt 1e-9 and abs(noise_last / 1e5 - 1) lt 1e-9 and noise_count eq 81
  if abs(real(frequency[40]) / 1e3 - 1) lt 1e-9 and noise_positive eq 1 and noise_ratio gt 0.95 and noise_ratio lt 1.05
    let noise_ok = 1
  end
end

if noise_ok eq 1
  let noise_uv = $noise_total * 1e6
  let noise_10hz_nv = onoise_spectrum[0] * 1e9
  let noise_1khz_nv = onoise_spectrum[40] * 1e9
  let noise_100khz_nv = onoise_spectrum[80] * 1e9
  print noise_uv
  print noise_10hz_nv
  print noise_1khz_nv
  print noise_100khz_nv
else
  echo "Error: no output noise: $&noise_count points from $&noise_first to $&noise_last Hz, all positive $&noise_positive, spectrum over total $&noise_ratio"
  quit 1
end
