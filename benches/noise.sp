Bodvane output noise, high range, 20 mA
.include ../cells/bodvane_core.sp
.include ../cells/bodvane_ldo.sp
.include board.inc

vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 20m

* The bench sources are quiet, so the noise at the die's VOUT is the macro's own. The density is
* read in nV/rtHz at the four points of the sweep and integrated from 10 Hz to 10 MHz.
.control
set num_threads=1
optran 1 1 1 0 0 0
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
noise v(vout) vsupply dec 20 10 10meg
setplot noise1
let density = 1e9*onoise_spectrum
let f = real(frequency)
foreach point 1k 10k 100k 1meg
  let distance = abs(f - $point)
  let pick = distance le vecmin(distance)
  let value = vecmax(density*pick)
  echo "density_$point = $&value"
end
setplot noise2
let rms = 1e6*onoise_total
echo "rms_10_10m_uv = $&rms"
.endc
.end
