thermal bench, plain ptat resistor against the kit's segments

${header}
.include ${resistors}

* the kit's segments and the plain resistor, each with its own source
vkit kit 0 ${volts}
xkit kit 0 ptat_kit
vplain plain 0 ${volts}
xplain plain 0 ptat_plain

.control
op
let kit_27_kohm = ${volts}/(-i(vkit))/1e3
let plain_27_kohm = ${volts}/(-i(vplain))/1e3
print kit_27_kohm plain_27_kohm

option temp=-40
op
let kit_m40_kohm = ${volts}/(-i(vkit))/1e3
let plain_m40_kohm = ${volts}/(-i(vplain))/1e3
print kit_m40_kohm plain_m40_kohm

option temp=125
op
let kit_125_kohm = ${volts}/(-i(vkit))/1e3
let plain_125_kohm = ${volts}/(-i(vplain))/1e3
print kit_125_kohm plain_125_kohm
.endc
.end
