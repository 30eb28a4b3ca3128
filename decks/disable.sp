* the tt section of the kit library
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and static inputs
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
{{STATIC}}

* driven enable, and the output held between the rails by a source
vin {{PIN}} 0 pwl(0 {{V0}} 1n {{V0}} 2n {{V1}})
xdut {{PORTS}} {{CELL}}
vhold {{OUT}} 0 {{HOLD}}

.control
set numdgt=12
compose slews values {{SLEWS}}
compose stops values {{STOPS}}
compose tmaxes values {{TMAXES}}
let points = {{POINTS}}
let k = 0
while k lt points
  let full = slews[k] * {{RAMP}}
  let t0 = {{T0}}
  let t1 = t0 + full
  let tstop = stops[k]
  let tmax = tmaxes[k]
  alter @vin[pwl] = [ 0 {{V0}} $&t0 {{V0}} $&t1 {{V1}} ]
  tran $&tmax $&tstop 0 $&tmax

* the driver current into the held output before the edge and at the end
  meas tran held find i(vhold) at={{T0}}
  let final = i(vhold)[length(i(vhold)) - 1]
  let target = held * {{SHARE}}
  meas tran enable when v({{PIN}})={{VIN_MID}} {{IN_EDGE}}=1
  meas tran release when i(vhold)=$&target cross=LAST

  let lacet_held_$&k = held
  let lacet_final_$&k = final
  let lacet_enable_$&k = enable
  let lacet_release_$&k = release
  print lacet_held_$&k lacet_final_$&k lacet_enable_$&k lacet_release_$&k
  destroy all
  let k = k + 1
end
.endc
.end
