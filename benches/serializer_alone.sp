* serializer_alone.sp  PRBS7 serializer alone, one pattern sampled
* ==============================================================================
* serializer_alone.sp    Co-simulated serializer sampled at each bit
* ==============================================================================
.param vdd=3.3
.param ui_ns=2.5
.param tedge_ns=0.1
.csparam ui_ns={ui_ns}
.csparam vdd={vdd}
.include serializer.sp

.control
let bits = 127
let step = 10e-12
let stop = (bits+1)*ui_ns*1e-9
tran $&step $&stop 0 $&step
linearize v(data) v(data_n)

* Bit k is read at its centre, (k + 1) UI, and both levels are printed
echo "vdd = $&vdd"
let index = 0
while index lt bits
  let point   = floor((index+1)*ui_ns*1e-9/step + 0.5)
  let level   = v(data)[point]
  let level_n = v(data_n)[point]
  echo "bit $&index = $&level $&level_n"
  let index = index + 1
end
.endc
.end
