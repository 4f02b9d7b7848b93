joisar transitions: bisections of conversions at five code transitions on the whole circuit
.include whole_circuit.spice
.csparam vddd_level={vddd}

* TRANSITIONS
* Each transition is named by the code below it. Its bisection starts at
* the given input and halves an interval of twice the half width about it
* in each conversion. The transitions bench runs the deck twice side by
* side, each time on the first few of these slots, and starts each
* transition at the model's.
.param transitions=5
.param lower_0=0
.param lower_1=14
.param lower_2=15
.param lower_3=16
.param lower_4=30
.param start_0=-0.1195
.param start_1=-0.008
.param start_2=0
.param start_3=0.008
.param start_4=0.1195
.param half_width=0.0004
.param steps=5
.csparam lower_0={lower_0}
.csparam lower_1={lower_1}
.csparam lower_2={lower_2}
.csparam lower_3={lower_3}
.csparam lower_4={lower_4}
.csparam start_0={start_0}
.csparam start_1={start_1}
.csparam start_2={start_2}
.csparam start_3={start_3}
.csparam start_4={start_4}
.csparam half_width={half_width}
.csparam steps={steps}
.csparam transitions={transitions}

* INPUT
* The control script moves the input 10 ns after each valid, when tracking
* has started.
vvinp_source vinp_source 0 pwl(0 {0.9 + start_0/2})
vvinn_source vinn_source 0 pwl(0 {0.9 - start_0/2})

* START, POWER-DOWN, TRIM
* Starts follow from 1955 ns, once VCM has settled after the release. The
* control script stops the run in each valid cycle, 745 ns after its start.
vstart start 0 pulse(0 {vddd} 1955n 0.2n 0.2n 99.8n 1u)
vpd pd_source 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
vtrim_p3 trim_p3 0 pwl(0 0)
vtrim_n3 trim_n3 0 pwl(0 0)

.control
save v(valid) v(data4) v(data3) v(data2) v(data1) v(data0) v(sample) v(comp_clk)
+ v(vinp_source) v(vinn_source) v(vddd)
* Set element by element: compose would read a negative start as a
* subtraction from the one before it.
let lowers = vector(5)
let starts = vector(5)
let lowers[0] = lower_0
let lowers[1] = lower_1
let lowers[2] = lower_2
let lowers[3] = lower_3
let lowers[4] = lower_4
let starts[0] = start_0
let starts[1] = start_1
let starts[2] = start_2
let starts[3] = start_3
let starts[4] = start_4
let count = transitions * steps
let conversion = 0
while conversion lt count
  let when = 2700n + conversion * 1u
  stop when time = $&when
  let conversion = conversion + 1
end
let finish = 2700n + (count - 1) * 1u + 20n
* The step stays at 0.5 ns at most, as in the cal deck, because a decision
* taken within microvolts of the trip point is what each conversion here
* is for.
tran 0.5n $&finish

* BISECTIONS
let transition = 0
let input = starts[0]
while transition lt transitions
  let lower = lowers[transition]
  let low = starts[transition] - half_width
  let high = starts[transition] + half_width
  let step = 0
  while step lt steps
    let last = length(time) - 1
    let half = v(vddd)[last] / 2
    let code = (v(data0)[last] gt half) + 2 * (v(data1)[last] gt half) + 4 * (v(data2)[last] gt half)
    let code = code + 8 * (v(data3)[last] gt half) + 16 * (v(data4)[last] gt half)
    echo transition $&transition lower $&lower input $&input code $&code
    if code gt lower
      let high = input
    else
      let low = input
    end
    let before = input
    let input = (low + high) / 2
    if (step eq steps - 1) & (transition lt transitions - 1)
      let next = transition + 1
      let input = starts[next]
    end
    let before_p = 0.9 + before / 2
    let before_n = 0.9 - before / 2
    let after_p = 0.9 + input / 2
    let after_n = 0.9 - input / 2
    let edge = time[last] + 10n
    let edge_end = edge + 0.2n
    alter @vvinp_source[pwl] = [ 0 $&before_p $&edge $&before_p $&edge_end $&after_p ]
    alter @vvinn_source[pwl] = [ 0 $&before_n $&edge $&before_n $&edge_end $&after_n ]
    let step = step + 1
    resume
  end
  let transition = transition + 1
end

set wr_singlescale
set wr_vecnames
wrdata transitions.txt v(valid) v(data4) v(data3) v(data2) v(data1) v(data0) v(sample) v(comp_clk)
+ v(vinp_source) v(vinn_source)
echo transitions done
.endc
.end
