* {title}
* deck {deck} from decks/pulse.sp, written by {generator}
* each step is one pulse of the pin under test, its width between the 50% crossings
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
