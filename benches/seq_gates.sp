seq gates on the kit transistors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/seq.spice
.param vdd=1.8
.param tper=1666.667n

vsup vdd 0 {vdd}
vgnd vss 0 0

* clk1, 5 ns edges, through 100 ohm
vck cks 0 pulse(0 {vdd} 0 5n 5n {tper/2-30n} {tper})
rck cks clk 100

* en low for two periods, up a quarter period after an edge
ven ens 0 pwl(0 0 {2.25*tper} 0 {2.25*tper+5n} {vdd})
ren ens rstn 100

xdut clk rstn bias_en int_rst clk_en ready vdd vss seq
cl1 bias_en 0 20f
cl2 int_rst 0 20f
cl3 clk_en 0 20f
cl4 ready 0 20f

* the cells carry no junction caps, so their node charges are far below the default
* chgtol: with it, trapezoidal steps of 1 to 10 ns flip flops (counter skips and double counts)
.options chgtol=1e-17 reltol=1e-4

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(vdd) v(clk) v(rstn) v(bias_en) v(int_rst) v(clk_en) v(ready) i(vsup)
tran 2n 50u
let half = v(vdd)[0]/2
let tp = 1666.667e-9
meas tran t_en when v(rstn)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_clken when v(clk_en)=$&half rise=1
meas tran t_rel when v(int_rst)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
let n_bias = floor(t_bias/tp) - floor(t_en/tp)
let n_clken = floor(t_clken/tp) - floor(t_en/tp)
let n_rel = floor(t_rel/tp) - floor(t_en/tp)
let n_ready = floor(t_ready/tp) - floor(t_en/tp)
let periods = (t_ready - t_en)/tp
echo "bias_en_edges = $&n_bias"
echo "clk_en_edges = $&n_clken"
echo "int_rst_release_edges = $&n_rel"
echo "ready_edges = $&n_ready"
echo "ready_periods = $&periods"

* levels while off and once ready
meas tran off_bias max v(bias_en) from=0.5u to=3.7u
meas tran off_clken max v(clk_en) from=0.5u to=3.7u
meas tran off_ready max v(ready) from=0.5u to=3.7u
meas tran off_rst min v(int_rst) from=0.5u to=3.7u
meas tran on_bias min v(bias_en) from=48u to=50u
meas tran on_clken min v(clk_en) from=48u to=50u
meas tran on_ready min v(ready) from=48u to=50u
meas tran on_rst max v(int_rst) from=48u to=50u
let vtop = v(vdd)[0]
let err = max(max(max(off_bias, off_clken), max(off_ready, vtop - off_rst)), max(max(vtop - on_bias, vtop - on_clken), max(vtop - on_ready, on_rst)))
let errmv = err/1m
echo "level_err_max_mv = $&errmv"
meas tran iready avg i(vsup) from=47u to=50u
let ireadyua = -iready/1u
echo "idd_ready_ua = $&ireadyua"
.endc
.end
