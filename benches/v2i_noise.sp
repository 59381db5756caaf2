v2i noise bench: output current noise of the V-to-I into the ring's tail mirror, vcp held at 0.6 V

* SOURCES
vdd vdd 0 {vdd}
vvcp vcp 0 dc 0.6 ac 1
* band 4
rb0 b0 0 1k
rb1 b1 0 1k
rb2 vdd b2 1k

* CIRCUIT
xdut vcp ictl vdd 0 v2i
vsense ictl ictl_ring 0
* The ring's 2.5 V supply is held at 0 V, because its metastable operating point stops the
* noise analysis; the tail mirror at its input, which is what loads the V-to-I, stays biased.
xvco ictl_ring b0 b1 b2 ring_p ring_n vdd 0 0 ring_vco

* current sense for .noise, which takes a node voltage as its output: 1 V per A
hsense isense 0 vsense 1

* ANALYSIS
.control
set num_threads=1
op
let ictl_a = i(vsense)
if ictl_a < 1e-6
  echo "v2i_noise: no output current"
  quit 1
end

* ten points a decade from 1 kHz put 10 kHz, 100 kHz and 1 MHz at points 10, 20 and 30
noise v(isense) vvcp dec 10 1k 10meg
setplot noise1
if abs(frequency[30] / 1meg - 1) > 1e-6
  echo "v2i_noise: frequency points not on decades"
  quit 1
end
let noise_ppb_10khz = 1e9 * onoise_spectrum[10] / op1.ictl_a
let noise_ppb_100khz = 1e9 * onoise_spectrum[20] / op1.ictl_a
let noise_ppb_1mhz = 1e9 * onoise_spectrum[30] / op1.ictl_a
let ictl_ua = 1e6 * op1.ictl_a
print ictl_ua noise_ppb_10khz noise_ppb_100khz noise_ppb_1mhz
.endc
.end
