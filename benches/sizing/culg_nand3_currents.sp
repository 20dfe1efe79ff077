* ru_culg_nand3_1 stack and load currents and capacitance on node q

.lib cornerMOSlv.lib mos_sf
.temp -40
.include q_node.spice

.param vdd=1.08 load_gate=0 steps=5 frequency=100meg
.csparam vdd={vdd}
.csparam steps={steps}
.csparam frequency={frequency}

* The stack's gates are at the supply and the load's gate q_n is held at
* load_gate, 0 V at the start of the series fall. Y_N is held at 0 V so that
* the output inverter's gate-drain overlap counts once, without Miller gain.
vsupply supply 0 {vdd}
vgate gate 0 {vdd}
vq q 0 dc {vdd} ac 1
vq_n q_n 0 {load_gate}
vy_n y_n 0 0

* Zero-volt sources split the current on q between the stack and the load
vstack q stack 0
vload q load 0
xnode stack load q q_n gate gate gate y_n supply 0 q_node

.control
let index = 0
while index <= steps
  let level = vdd * (1 - 0.5 * index / steps)
  alter vq dc = $&level

  * OPERATING POINT
  op
  let stack = i(vstack)
  let load = -i(vload)
  echo q_current $&level $&stack $&load

  * NODE CAPACITANCE
  * The 1 V AC source on q draws j omega C, so i(vq) is -j omega C.
  ac lin 1 $&frequency $&frequency
  let capacitance = -imag(i(vq)) / (2 * pi * frequency)

  echo q_capacitance $&level $&capacitance
  let index = index + 1
end
.endc

.end
