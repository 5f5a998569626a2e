wb_loop_margin.ctl on one loop of real poles and zeros
* ==============================================================================
* loop_margin.sp: phase margin of a synthetic loop
* ==============================================================================

.include case.spice

.control
set num_threads=1
set loop_vsource = vloop
set loop_isource = iloop
set loop_node = y
.include $ROOT/benches/wb_loop_margin.ctl
if $loop_ok = 0
  echo "error: no unity crossing with gain at DC"
  quit 1
end

echo "margin = $&margin"
echo "crossings = $&crossings"
echo "ugf = $&ugf"
.endc
.end
