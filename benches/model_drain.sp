trim bank and divider capacitance at the drain for the model

* supply and gate levels
VDD vdd 0 {vdd}
VON on 0 {vbias}

* one bank a code, TG3 to TG0 set by the code's bits
V0 d0 0 dc {vdd} ac 1
X0 d0 0 0 0 0 vdd 0 trim_bank
V1 d1 0 dc {vdd} ac 1
X1 d1 on 0 0 0 vdd 0 trim_bank
V2 d2 0 dc {vdd} ac 1
X2 d2 0 on 0 0 vdd 0 trim_bank
V3 d3 0 dc {vdd} ac 1
X3 d3 on on 0 0 vdd 0 trim_bank
V4 d4 0 dc {vdd} ac 1
X4 d4 0 0 on 0 vdd 0 trim_bank
V5 d5 0 dc {vdd} ac 1
X5 d5 on 0 on 0 vdd 0 trim_bank
V6 d6 0 dc {vdd} ac 1
X6 d6 0 on on 0 vdd 0 trim_bank
V7 d7 0 dc {vdd} ac 1
X7 d7 on on on 0 vdd 0 trim_bank
V8 d8 0 dc {vdd} ac 1
X8 d8 0 0 0 on vdd 0 trim_bank
V9 d9 0 dc {vdd} ac 1
X9 d9 on 0 0 on vdd 0 trim_bank
V10 d10 0 dc {vdd} ac 1
X10 d10 0 on 0 on vdd 0 trim_bank
V11 d11 0 dc {vdd} ac 1
X11 d11 on on 0 on vdd 0 trim_bank
V12 d12 0 dc {vdd} ac 1
X12 d12 0 0 on on vdd 0 trim_bank
V13 d13 0 dc {vdd} ac 1
X13 d13 on 0 on on vdd 0 trim_bank
V14 d14 0 dc {vdd} ac 1
X14 d14 0 on on on vdd 0 trim_bank
V15 d15 0 dc {vdd} ac 1
X15 d15 on on on on vdd 0 trim_bank

* divider on its own
VDIV ddiv 0 dc {vdd} ac 1
XDIV ddiv div vdd 0 zvs_divider

.control
* read at the carrier, where the plate resistors no longer tie the plates
ac lin 1 2.5e9 2.5e9
let omega = 2*pi*2.5e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cap = -imag(i(v$code))/omega
  echo "bank_cap $code $&cap"
end
let cap = -imag(i(vdiv))/omega
echo "divider_cap $&cap"
.endc
.end
