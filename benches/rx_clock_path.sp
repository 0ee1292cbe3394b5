Forwarded-clock receive path: clock receiver, divider and phase interpolator


* SETTINGS
.param code=0 half_speed=0
.param period={1n*(1+half_speed)}
.param step={2*period/64}
.param swing=0.25 mid={vdd/2}
.param settled=200n
.param first_edge={0.2n+ceil((settled-0.2n)/period)*period}
.param pi_base=1.4n
.param t_stop={first_edge+4.5*period}
.param edge_code={code+16-64*floor((code+16)/64)}

* SUPPLIES
Vdd_rx vdd_rx 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_pi vdd_pi 0 {vdd}
Vdd_pi_edge vdd_pi_edge 0 {vdd}

* FAR-END CLOCK
* 250 ps ramps, 0.25 Vpp about VDD/2, through the wire impedance into the pad load
Vclock source 0 pulse({mid-swing/2} {mid+swing/2} 0.2n 250p 250p {period/2-250p} {period})
Rsource source pad 200
Cpad pad 0 150f

* RECEIVER CONTROLS
* settle is closed from the start and opens at 5 ns, hold stays low. The coupling node
* needs five feedback time constants after settle opens, so measuring starts at 200 ns.
Vsettle settle_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Rsettle settle_src settle 1k
Rhold hold 0 1k

* CLOCK PATH
Xreceiver pad settle hold rx_out vdd_rx 0 rx_clock_receiver
Xdivider rx_out i q ib qb vdd_div 0 rx_clock_divider
.ic v(xdivider.master)=0 v(xdivider.master_x)={vdd} v(xdivider.slave)={vdd} v(xdivider.slave_x)=0

* CODES
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
.param e0={edge_code-2*floor(edge_code/2)} e1={floor(edge_code/2)-2*floor(edge_code/4)}
.param e2={floor(edge_code/4)-2*floor(edge_code/8)} e3={floor(edge_code/8)-2*floor(edge_code/16)}
.param e4={floor(edge_code/16)-2*floor(edge_code/32)} e5={floor(edge_code/32)}
Vcode0 code0 0 {vdd*b0}
Vcode1 code1 0 {vdd*b1}
Vcode2 code2 0 {vdd*b2}
Vcode3 code3 0 {vdd*b3}
Vcode4 code4 0 {vdd*b4}
Vcode5 code5 0 {vdd*b5}
Vedge0 edge0 0 {vdd*e0}
Vedge1 edge1 0 {vdd*e1}
Vedge2 edge2 0 {vdd*e2}
Vedge3 edge3 0 {vdd*e3}
Vedge4 edge4 0 {vdd*e4}
Vedge5 edge5 0 {vdd*e5}
Vhalf half 0 {vdd*half_speed}

* INTERPOLATORS
* The data PI is measured. The edge PI sits at code + 16 and loads the divider.
Xpi_data i q ib qb code0 code1 code2 code3 code4 code5 half clk clkb vdd_pi 0 phase_interpolator
Xpi_edge i q ib qb edge0 edge1 edge2 edge3 edge4 edge5 half clk_edge clkb_edge vdd_pi_edge 0 phase_interpolator
* two slicer clock pins and a demux on each output
Cload_clk clk 0 26f
Cload_clkb clkb 0 26f
Cload_clk_edge clk_edge 0 26f
Cload_clkb_edge clkb_edge 0 26f

* KLU with a 5 ps step lands within 2 ps of a 1 ps step
.options klu minbreak=1e-13
.tran 5p {t_stop} 0 20p

* RECEIVER DUTY CYCLE
* rx_out is inverted, so its high time is the low half of the pad clock
.meas tran rx_rise when v(rx_out)=mid rise=1 td={settled}
.meas tran rx_fall when v(rx_out)=mid fall=1 td={settled}
.meas tran rx_next when v(rx_out)=mid rise=2 td={settled}
.meas tran rx_duty_pct param='100*((rx_fall-rx_rise)/(rx_next-rx_rise)-floor((rx_fall-rx_rise)/(rx_next-rx_rise)))'

* PATH DELAY
* The reference is the pad edge that launched the i edge, and the clk edge is
* unwrapped to the one nearest pi_base + code * step, so the table does not jump by a period.
.meas tran t_pad when v(pad)=mid rise=1 td={first_edge}
.meas tran t_i when v(i)=mid rise=1 td={first_edge}
.meas tran t_clk when v(clk)=mid rise=1 td={first_edge}
.meas tran t_ref param='t_pad+period*floor((t_i-t_pad)/period)'
.meas tran pi_delay_ps param='1e12*(t_clk-t_ref+2*period*floor((pi_base+code*step-t_clk+t_ref)/(2*period)+0.5))'
.meas tran t_clk_edge when v(clk_edge)=mid rise=1 td={first_edge}
.meas tran edge_delay_ps param='1e12*(t_clk_edge-t_ref+2*period*floor((pi_base+edge_code*step-t_clk_edge+t_ref)/(2*period)+0.5))'

* INTERPOLATOR OUTPUT
.meas tran clk_fall when v(clk)=mid fall=1 td={first_edge}
.meas tran clk_next when v(clk)=mid rise=2 td={first_edge}
.meas tran clkb_rise when v(clkb)=mid rise=1 td={first_edge}
.meas tran clk_period param='clk_next-t_clk'
.meas tran clk_duty_pct param='100*((clk_fall-t_clk)/clk_period-floor((clk_fall-t_clk)/clk_period))'
.meas tran clkb_offset_ps param='1e12*clk_period*((clkb_rise-t_clk)/clk_period-floor((clkb_rise-t_clk)/clk_period)-0.5)'
.meas tran clk_rise trig v(clk) val='0.2*vdd' rise=1 td={first_edge} targ v(clk) val='0.8*vdd' rise=1 td={first_edge}
.meas tran clk_rise_ps param='1e12*clk_rise'
.meas tran clkb_rise_time trig v(clkb) val='0.2*vdd' rise=1 td={first_edge} targ v(clkb) val='0.8*vdd' rise=1 td={first_edge}
.meas tran clkb_rise_ps param='1e12*clkb_rise_time'

* SUPPLY POWER
.meas tran i_rx avg i(Vdd_rx) from={settled} to={settled+4*period}
.meas tran i_div avg i(Vdd_div) from={settled} to={settled+4*period}
.meas tran i_pi avg i(Vdd_pi) from={settled} to={settled+4*period}
.meas tran p_rx_uw param='-1e6*vdd*i_rx'
.meas tran p_div_uw param='-1e6*vdd*i_div'
.meas tran p_pi_uw param='-1e6*vdd*i_pi'

.end
