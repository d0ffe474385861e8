* two frozen phases of a resistive divider
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p if_p 100 dtemp=-10.15
rrf_n rf_src_n if_n 100 dtemp=-10.15
rload if_p if_n 100
vgate gate 0 0.5
.control
set num_threads=1
set filetype=ascii
set appendwrite
compose gate_values values 0.4 0.6
let k = 0
while k < 2
  let level = gate_values[k]
  alter vgate dc = $&level
  noise v(if_p,if_n) vrf_p lin 1 10.7e6 10.7e6 1
  write noise.raw all
  ac lin 1 10.7e6 10.7e6
  write ac.raw if_p if_n
  destroy all
  let k = k + 1
end
.endc
.end
