* ==============================================================================
* trim_pins.sp : trim pins from the bench's code node
* ==============================================================================

* The bench drives the node code with the trim code, 0 to 31, as a voltage.
* Each bit follows the bench's own VDD, so a pin never sits above the supply
* during a ramp; 10 kohm stands for the driving register's output.
bt4  b4 0  v = v(vdd)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bt3  b3 0  v = v(vdd)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bt2  b2 0  v = v(vdd)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bt1  b1 0  v = v(vdd)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bt0  b0 0  v = v(vdd)*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
rt4  b4 trim4  10k
rt3  b3 trim3  10k
rt2  b2 trim2  10k
rt1  b1 trim1  10k
rt0  b0 trim0  10k
