varactor C-V of three pfet_01v8 connections
* ------------------------------------------------------------------
* varactor_cv.sp: pfet_01v8 varactor C-V at process corners
* ------------------------------------------------------------------

.control
set num_threads=1

* ---------------------------------------------------------------- settings

set corners = ( tt   ss   ff   )
set temps   = ( 27   125  -40  )
set supply  = ( 1.8  1.71 1.89 )
set vgate   = 0.8
set swing   = 0.6
set device  = "sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1"

let amplitude = $swing
let freq      = 2.4e9

* ---------------------------------------------------------------- corners

* The circuit is written to a file and sourced because circbyline
* lowercases what it reads, and the kit path in build/kit holds capitals.
let index = 1
foreach corner $corners
  set temp = $temps[$&index]
  set vdd  = $supply[$&index]

  echo "varactor C-V $corner" > varactor_corner.cir
  echo ".include build/kit/$corner.spice" >> varactor_corner.cir
  echo ".temp $temp" >> varactor_corner.cir
  echo ".option method=trap" >> varactor_corner.cir
  echo "* A: inversion mode, body at vdd, source and drain at vctrl" >> varactor_corner.cir
  echo "XA ca ga ca nw $device" >> varactor_corner.cir
  echo "VgA ga 0 dc $vgate ac 1 sin($vgate $swing 2.4e9)" >> varactor_corner.cir
  echo "VcA ca 0 dc 0.9" >> varactor_corner.cir
  echo "* B: body, source and drain at vctrl" >> varactor_corner.cir
  echo "XB cb gb cb cb $device" >> varactor_corner.cir
  echo "VgB gb 0 dc $vgate ac 1 sin($vgate $swing 2.4e9)" >> varactor_corner.cir
  echo "VcB cb 0 dc 0.9" >> varactor_corner.cir
  echo "* C: accumulation mode, body at vctrl, source and drain at vss" >> varactor_corner.cir
  echo "XC 0 gc 0 cc $device" >> varactor_corner.cir
  echo "VgC gc 0 dc $vgate ac 1 sin($vgate $swing 2.4e9)" >> varactor_corner.cir
  echo "VcC cc 0 dc 0.9" >> varactor_corner.cir
  echo "Vnw nw 0 dc $vdd" >> varactor_corner.cir
  echo ".end" >> varactor_corner.cir
  source varactor_corner.cir

  echo
  echo "corner $corner, $temp C, vdd $vdd V, gate at $vgate V"
  echo "C in fF: small signal, and describing function at $swing V amplitude, Q small signal at 2.4 GHz"
  echo "vctrl     A_small   A_swing   A_Q   B_small   B_swing   B_Q   C_small   C_swing   C_Q"

  let vctrl = 0.2
  while vctrl < 1.75

    alter VcA dc = vctrl
    alter VcB dc = vctrl
    alter VcC dc = vctrl

*   small signal at the gate DC level, C and Q at 2.4 GHz
    ac lin 1 2.4e9 2.4e9
    let ca_small = -imag(i(vga))/(2*pi*freq)*1e15
    let cb_small = -imag(i(vgb))/(2*pi*freq)*1e15
    let cc_small = -imag(i(vgc))/(2*pi*freq)*1e15
    let qa = imag(i(vga))/real(i(vga))
    let qb = imag(i(vgb))/real(i(vgb))
    let qc = imag(i(vgc))/real(i(vgc))
    set small = ( $&ca_small $&cb_small $&cc_small )
    set quality = ( $&qa $&qb $&qc )

*   fundamental of the gate current over the third cycle
    tran 1p 1.25n
    let weight_a = -i(vga)*cos(2*pi*freq*time)
    let weight_b = -i(vgb)*cos(2*pi*freq*time)
    let weight_c = -i(vgc)*cos(2*pi*freq*time)
    meas tran charge_a integ weight_a from=0.8333n to=1.25n
    meas tran charge_b integ weight_b from=0.8333n to=1.25n
    meas tran charge_c integ weight_c from=0.8333n to=1.25n
    let ca_swing = charge_a/(pi*amplitude)*1e15
    let cb_swing = charge_b/(pi*amplitude)*1e15
    let cc_swing = charge_c/(pi*amplitude)*1e15

    echo "$&vctrl  $small[1]  $&ca_swing  $quality[1]  $small[2]  $&cb_swing  $quality[2]  $small[3]  $&cc_swing  $quality[3]"
    let vctrl = vctrl + 0.1
  end

  let index = index + 1
end
.endc
.end
