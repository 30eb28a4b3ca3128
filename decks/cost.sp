* {{MODEL}} inverter, fanout load
{{LOAD}}
.temp 27

{{DEVICES}}
cload y 0 10f
vdd vdd 0 1.8
va a 0 pulse(0 1.8 0.1n 50p 50p 0.45n 1n)

.control
{{PRELOAD}}
set numdgt=6

* operating points at stepped input voltages
let k = 0
while k lt {{POINTS}}
  alter va dc = 1.8 * k / {{POINTS}}
  op
  let k = k + 1
end

* transient points, counted as ngspice took them
{{TRAN}}
.endc
.end
