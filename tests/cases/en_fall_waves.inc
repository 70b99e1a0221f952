* a flip from 200 us with both gates closed for 1.6 us, CLK_REQ high with them, HOLD high
* from 200 us to 211 us and ON_INN held until HOLD falls; EN falls at {fall} and rises
* 50 us later
.param start=200u
vdd vdd 0 pwl(0 0 100u 1.8)
ven en 0 pwl(0 1.8 {fall} 1.8 {fall + 5n} 0 {fall + 50u} 0 {fall + 50u + 5n} 1.8)
vreq clk_req 0 pwl(0 0 {start} 0 {start + 1n} 1.8 {start + 1.6u} 1.8 {start + 1.6u + 1n} 0)

.subckt gates
von_lx on_lx 0 pwl(0 0 {start} 0 {start + 1n} 1.8 {start + 1.6u} 1.8 {start + 1.6u + 1n} 0)
von_inn on_inn 0 pwl(0 0 {start} 0 {start + 1n} 1.8 {start + 11u} 1.8 {start + 11u + 1n} 0)
vhold hold 0 pwl(0 0 {start} 0 {start + 1n} 1.8 {start + 11u} 1.8 {start + 11u + 1n} 0)
.ends
xdut gates
