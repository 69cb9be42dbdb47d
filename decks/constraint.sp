* {title}
* deck {deck} from decks/constraint.sp, written by {generator}
* each step is one arrival of the constrained edge against the clock edge
{lib_line}
.option scale=1e-6
.temp {temperature}

{netlist}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{sources}
cload {output} 0 {load}
xdut {ports} {cell}

.control
set num_threads=1
save {saves}
{sweep}
quit
.endc
.end
