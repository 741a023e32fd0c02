* pmux (behavioural stand-in, benches only): out follows in[code], code = s4..s0, no retiming.
* Ports: in0..in23 s0 s1 s2 s3 s4 clk out vdd vss.
.subckt pmux in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 s0 s1 s2 s3 s4 clk out vdd vss
Bc code vss V=u(v(s0)-vdd/2)+2*u(v(s1)-vdd/2)+4*u(v(s2)-vdd/2)+8*u(v(s3)-vdd/2)+16*u(v(s4)-vdd/2)
Bo o vss V=v(in0)*u(0.5-abs(v(code)-0))+v(in1)*u(0.5-abs(v(code)-1))+v(in2)*u(0.5-abs(v(code)-2))+v(in3)*u(0.5-abs(v(code)-3))+v(in4)*u(0.5-abs(v(code)-4))+v(in5)*u(0.5-abs(v(code)-5))+v(in6)*u(0.5-abs(v(code)-6))+v(in7)*u(0.5-abs(v(code)-7))+v(in8)*u(0.5-abs(v(code)-8))+v(in9)*u(0.5-abs(v(code)-9))+v(in10)*u(0.5-abs(v(code)-10))+v(in11)*u(0.5-abs(v(code)-11))+v(in12)*u(0.5-abs(v(code)-12))+v(in13)*u(0.5-abs(v(code)-13))+v(in14)*u(0.5-abs(v(code)-14))+v(in15)*u(0.5-abs(v(code)-15))+v(in16)*u(0.5-abs(v(code)-16))+v(in17)*u(0.5-abs(v(code)-17))+v(in18)*u(0.5-abs(v(code)-18))+v(in19)*u(0.5-abs(v(code)-19))+v(in20)*u(0.5-abs(v(code)-20))+v(in21)*u(0.5-abs(v(code)-21))+v(in22)*u(0.5-abs(v(code)-22))+v(in23)*u(0.5-abs(v(code)-23))
Ro o out 1k
Co out vss 2f
Rclk clk vss 1g
.ends pmux
