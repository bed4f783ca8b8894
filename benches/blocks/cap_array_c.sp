cap_array capacitance and loss at every code

* supplies and references
Vdd vdd 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 100

* code bits through 1 kohm
Ef2 f2src 0 vdd 0 0
Ef1 f1src 0 vdd 0 0
Ef0 f0src 0 vdd 0 0
Rf2 f2src fsel2 1k
Rf1 f1src fsel1 1k
Rf0 f0src fsel0 1k

* top held at vmid by a weak bias, driven by a 1 MHz test current
Rbias vmid top 1g
Iac 0 top dc 0 ac 1u

X1 top fsel2 fsel1 fsel0 vmid vdd 0 cap_array

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let bit2 = floor(bits/4)
  let bit1 = floor((bits - 4*bit2)/2)
  let bit0 = bits - 4*bit2 - 2*bit1
  alter ef2 gain = $&bit2
  alter ef1 gain = $&bit1
  alter ef0 gain = $&bit0
  ac lin 1 1meg 1meg
  let admittance = 1u/(v(top) - v(vmid))
  let cap_pf = imag(admittance)/(2*pi*1e6)*1e12
  let loss_mdeg = real(admittance)/imag(admittance)*180/pi*1000
  echo "cap_pf_code$code = $&cap_pf"
  echo "loss_mdeg_code$code = $&loss_mdeg"
  destroy all
end
.endc
.end
