dac_select: reference select against p2 and y, both decisions
* SUPPLIES
vdac avdd 0 {vdd}

* INPUTS
* p2 is high from 2 to 4 us and from 6 to 8 us. y is high, falls at 4.5 us
* with p2 low and rises again at 7.5 us with p2 high.
vp2 p2s 0 pulse(0 {vdd} 2u 10n 10n 2u 4u)
rp2 p2s p2 2k
vy ys 0 pwl(0 {vdd} 4.5u {vdd} 4.51u 0 7.5u 0 7.51u {vdd})
ry ys y 2k
vyb ybs 0 pwl(0 0 4.5u 0 4.51u {vdd} 7.5u {vdd} 7.51u 0)
ryb ybs yb 2k

* DEVICE UNDER TEST
xdut avdd 0 p2 y yb dp dpb dn dnb sumwake_dac

* LOADS
* Reference switch gates of int1 and int2, about 50 fF on each select.
cl1 dp 0 50f
cl2 dpb 0 50f
cl3 dn 0 50f
cl4 dnb 0 50f

.save v(avdd) v(p2) v(y) v(dp) v(dpb) v(dn) v(dnb)

.control
set num_threads=1
tran 1n 8.5u
let vsup = v(avdd)[0]
let lo = 0.1*vsup
let hi = 0.9*vsup

* expected dp and dn at each sample time
compose tcheck values 1.5e-6 3.5e-6 5.5e-6 7.4e-6 7.9e-6
compose wantp values 0 1 0 0 1
compose wantn values 0 0 0 1 0

let ok = 1
let j = 0
while j < 5
  let t = tcheck[j]
  meas tran vp find v(dp) at=$&t
  meas tran vpb find v(dpb) at=$&t
  meas tran vn find v(dn) at=$&t
  meas tran vnb find v(dnb) at=$&t
  if wantp[j] gt 0.5
    if (vp lt hi) or (vpb gt lo)
      let ok = 0
    end
  else
    if (vp gt lo) or (vpb lt hi)
      let ok = 0
    end
  end
  if wantn[j] gt 0.5
    if (vn lt hi) or (vnb gt lo)
      let ok = 0
    end
  else
    if (vn gt lo) or (vnb lt hi)
      let ok = 0
    end
  end
  let j = j + 1
end

let select_ok = ok
echo "select_ok = $&select_ok"
.endc
.end
