* the tt section of the kit library
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and static inputs
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
{{STATIC}}

* driven input and load
vin {{PIN}} 0 pwl(0 {{V0}} 1n {{V0}} 2n {{V1}})
xdut {{PORTS}} {{CELL}}
cload {{OUT}} 0 1f

.control
set numdgt=12
* a vector of one value is a scalar that cannot be indexed, so a deck of
* one point carries it twice and loops over POINTS only
compose slews values {{SLEWS}}
compose loads values {{LOADS}}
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
  alter cload c = loads[k]
  alter @vin[pwl] = [ 0 {{V0}} $&t0 {{V0}} $&t1 {{V1}} ]

* refine the time step once where the output edge is faster than planned
  let pass = 0
  while pass lt 2

* rerun with twice the stop time, at most twice, where the output has not settled
    let attempt = 0
    while attempt lt 3
      tran $&tmax $&tstop 0 $&tmax
      let final = v({{OUT}})[length(v({{OUT}})) - 1]
      if {{SETTLED}}
        break
      end
      destroy all
      let tstop = tstop * 2
      let attempt = attempt + 1
    end

    meas tran delay trig v({{PIN}}) val={{VIN_MID}} {{IN_EDGE}}=1 targ v({{OUT}}) val={{VOUT_MID}} {{OUT_EDGE}}=LAST
    meas tran tlower when v({{OUT}})={{VOUT_LOWER}} {{OUT_EDGE}}=LAST
    meas tran tupper when v({{OUT}})={{VOUT_UPPER}} {{OUT_EDGE}}=LAST
    let edge = abs(tupper - tlower)
    if tmax * {{STEPS}} lt edge * 1.5
      break
    end
    if pass gt 0
      break
    end
    let tmax = edge / {{STEPS}}
    destroy all
    let pass = pass + 1
  end

  let lacet_delay_$&k = delay
  let lacet_slew_$&k = edge / {{DERATE}}
  let lacet_tries_$&k = attempt + 3 * pass
  print lacet_delay_$&k lacet_slew_$&k lacet_tries_$&k
  destroy all
  let k = k + 1
end
.endc
.end
