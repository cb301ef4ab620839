* model/mim: the kit's cap_mim_m3_1 at this corner, for the model's DAC weights.
* Three units driven by 1 V of AC at 1 MHz: the drawn unit (4 x 4 um), a 8 x 8 um
* unit that gives the edge growth dw (C = ca (w + dw)(l + dw), two sizes, two
* unknowns), and the bridge at the width that the extracted core holds (param wb).
* Prints cu_ff, c8_ff and cb_ff (capacitance, from the current's imaginary part).
.param wb=4.105
VU nu 0 dc 0 ac 1
XU nu 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
V8 n8 0 dc 0 ac 1
X8 n8 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8
VB nb 0 dc 0 ac 1
XB nb 0 sky130_fd_pr__cap_mim_m3_1 W={wb} L=4
.control
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cu_ff = abs(imag(i(vu)))/w*1e15
let c8_ff = abs(imag(i(v8)))/w*1e15
let cb_ff = abs(imag(i(vb)))/w*1e15
echo "cu_ff = $&cu_ff"
echo "c8_ff = $&c8_ff"
echo "cb_ff = $&cb_ff"
.endc
.end
