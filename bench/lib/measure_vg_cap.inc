* capacitance at the virtual grounds

* The deck names VACP and VACN, the sources in series with the array's VIP
* and VIN pins, at AC 0. Each input is excited alone at 1 kHz, and its
* capacitance is the imaginary part of the admittance that the source sees
* over 2 pi f, with the current turned to flow into the array. A figure is
* left out when its input carries no excitation, so that it fails instead of
* reading a division by zero.
.control

* excite VIP alone
alter VACN acmag=0
alter VACP acmag=1
ac lin 1 1k 1k
let vip_ac = abs(v(vip))
let vip_y = -i(VACP) / v(vip)
let vg_cap_pf = real(1e12 * imag(vip_y) / (2 * pi * real(frequency)))
if vip_ac gt 1m
  print vg_cap_pf
else
  echo "error: VIP carries no AC excitation"
end

* excite VIN alone
alter VACP acmag=0
alter VACN acmag=1
ac lin 1 1k 1k
let vin_ac = abs(v(vin))
let vin_y = -i(VACN) / v(vin)
let vin_cap_pf = real(1e12 * imag(vin_y) / (2 * pi * real(frequency)))
if vin_ac gt 1m
  print vin_cap_pf
else
  echo "error: VIN carries no AC excitation"
end
.endc
