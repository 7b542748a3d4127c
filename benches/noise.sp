RAWMUL noise bench
* ----------------------------------------------------------------------
* noise.sp    Output noise at four operating points, full scale
* ----------------------------------------------------------------------

.include spice/rawmul.spice
.param vdd0={vdd} vxdc=0 vydc=0 yac=0 ysin=0 rng=0
.param code=32
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames

* output noise density at the four operating points; each noise run
* makes two plots, so the spectra are noise1, noise3, noise5 and noise7
setplot new
set spectra = $curplot
compose nx values 0 0.08 0 0.08
compose ny values 0 0 0.08 0.08
let k = 0
while k < 4
  let xk = nx[k]
  let yk = ny[k]
  alter vinx dc = $&xk
  alter viny dc = $&yk
  noise v(outp,outn) viny dec 20 1k 100meg
  setplot $spectra
  if k eq 0
    let freq = real(noise1.frequency)
    let on_0_0 = noise1.onoise_spectrum
  end
  if k eq 1
    let on_80_0 = noise3.onoise_spectrum
  end
  if k eq 2
    let on_0_80 = noise5.onoise_spectrum
  end
  if k eq 3
    let on_80_80 = noise7.onoise_spectrum
  end
  let k = k + 1
end
setscale freq
wrdata noise.txt on_0_0 on_80_0 on_0_80 on_80_80

* full scale at the same code
setplot new
set table = $curplot
let index = vector(2)
let vx = vector(2)
let vy = vector(2)
let vout = vector(2)
let k = 0
while k < 2
  let level = 0.08*k
  let vx[k] = level
  let vy[k] = level
  alter vinx dc = $&level
  alter viny dc = $&level
  op
  let point = v(outp) - v(outn)
  set result = $curplot
  setplot $table
  let vout[k] = {$result}.point
  destroy $result
  let k = k + 1
end
wrdata noise_fs.txt vx vy vout
.endc
.end
