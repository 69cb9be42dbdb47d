* {title}
* deck {deck} from decks/capacitance.sp, written by {generator}
{lib_line}
.option scale=1e-6
.temp {temperature}

{netlist}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
{sources}
xdut {ports} {cell}

.control
set num_threads=1
save {saves}
{sweep}
quit
.endc
.end
