aaf1m differential gain from 1 kHz to 10 MHz

* the input sits at VDD/2, the front end's common mode, and each output
* carries 50 fF to ground
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
ep inp mid din 0 0.5
en inn mid din 0 -0.5
vdin din 0 dc 0 ac 1
xdut inp inn outp outn vdd 0 aaf1m
cloadp outp 0 50f
cloadn outn 0 50f

.control
ac dec 200 1k 10meg
let gain = db(v(outp) - v(outn))
let reference = gain[0]
let relative = gain - reference + 3
meas ac f3db_hz when relative = 0 fall=1
meas ac gain_3mhz find gain at=3e6
let f3db_mhz = f3db_hz/1e6
let atten_3mhz_db = reference - gain_3mhz
let flatness_db = 0
let count = 0
while count < length(frequency)
  if real(frequency[count]) <= 0.5e6
    let deviation = abs(gain[count] + 6.0206)
    if deviation > flatness_db
      let flatness_db = deviation
    end
  end
  let count = count + 1
end
print f3db_mhz atten_3mhz_db flatness_db reference
wrdata response.txt v(outp) - v(outn)
.endc
.end
