wetbridge CH1 switch resistance at the slow corner
* ==============================================================================
* chopper_switch.sp: on-resistance of one CH1 gate at ss
* ==============================================================================

* The sizes and bodies are those of xch1_gp1_p1n and xch1_gp1_p1p in
* spice/wb_mdoa.spice. Run by make chopper-switch.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.param vin  = 0.9
.param dvdd = 1.71

vdd  dvdd 0 {dvdd}
vin  in   0 {vin}

* each device alone and both as one gate, 1 uA through each
xnmos in   dvdd gate_n gate_n sky130_fd_pr__nfet_01v8 w=40 l=0.15
xpmos in   0    gate_p gate_p sky130_fd_pr__pfet_01v8 w=60 l=0.15
xboth_n in dvdd gate gate sky130_fd_pr__nfet_01v8 w=40 l=0.15
xboth_p in 0    gate gate sky130_fd_pr__pfet_01v8 w=60 l=0.15
iload_n gate_n 0 1u
iload_p gate_p 0 1u
iload   gate   0 1u

.control
set num_threads=1
let worst = 0
foreach level 0.8 0.85 0.9 0.95 1.0
  alterparam vin = $level
  reset
  op
  let r_n = (v(in) - v(gate_n))/1u
  let r_p = (v(in) - v(gate_p))/1u
  let r   = (v(in) - v(gate))/1u
  echo "vin = $level  nmos_ohm = $&r_n  pmos_ohm = $&r_p  gate_ohm = $&r"
  if r > worst
    let worst = r
  end
end
echo "ch1_worst_ohm = $&worst"
.endc
.end
