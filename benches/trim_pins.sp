* ==============================================================================
* trim_pins.sp : trim pins from the parameter code
* ==============================================================================

* Each bit follows the bench's own VDD, so a pin never sits above the supply
* during a ramp; 10 kohm stands for the driving register's output.
bt4  b4 0  v = v(vdd)*(floor(code/16)-2*floor(code/32))
bt3  b3 0  v = v(vdd)*(floor(code/8)-2*floor(code/16))
bt2  b2 0  v = v(vdd)*(floor(code/4)-2*floor(code/8))
bt1  b1 0  v = v(vdd)*(floor(code/2)-2*floor(code/4))
bt0  b0 0  v = v(vdd)*(code-2*floor(code/2))
rt4  b4 trim4  10k
rt3  b3 trim3  10k
rt2  b2 trim2  10k
rt1  b1 trim1  10k
rt0  b0 trim0  10k
