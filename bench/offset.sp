* offset: IF differential output offset with the LO running and no RF

.include spice/doubal.spice
.include spice/if_buffer_wells.spice

.param lo_emf = 0.503
.param f_lo = 423.22e6

vsupply supply 0 {vdd}
rsupply supply vdd 0.2

* RF port terminated in the source resistance, no tone
rrf_p rf_p 0 100
rrf_n rf_n 0 100

vlo_p lo_src_p 0 dc 0 sin(0 {lo_emf/2} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-lo_emf/2} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

xdut vdd 0 0 rf_p rf_n lo_p lo_n if_p if_n doubal
xwells vdd if_p if_n if_buffer_wells

rload if_p if_n 1k
cload if_p if_n 2p

.control
set num_threads=1
save if_p if_n

* 40 LO periods from 200 ns
* The window lies inside the 0.5 us settling of the follower coupling, so it holds the step that
* the LO's start puts on the load nodes as well as the offset.
tran 10p 294.51n 200n
linearize
let offset_mv = 1000*mean(v(if_p) - v(if_n))
echo "offset_mv = $&offset_mv"
.endc
.end
