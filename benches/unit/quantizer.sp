* quantizer unit bench: decisions for small combined inputs, decision delay, kickback, supply charge.
* 8 clock cycles (clk = ph1, 1 MHz, high 8-492 ns); inputs change in the clk-low phase (1 kohm sources, CM 1.2 V).
* cycle: (y2p-y2n, y1p-y1n) = (+1m,0) (-1m,0) (0,+1m) (0,-1m) (+3m,-2m) (-3m,+2m) (+200m,-199m) (-200m,+199m)
* expected q: 1 0 1 0 1 0 1 0 ; q loaded by 100 fF. Prints q_k, errors, t_dec_ns (worst: clk at avdd/2 to |oa-ob| = avdd/2),
* kick_mv (peak |y2 differential| disturbance during evaluation in cycle 0), i_avdd_ua (mean).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.options method=gear reltol=1e-4
.param vdd=3.3
Vavdd avdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 8n 3n 3n 481n 1u)
Vy2p y2ps 0 pwl(0u 1.200500 0.7u 1.200500 0.705u 1.199500 1.7u 1.199500 1.705u 1.200000 2.7u 1.200000 2.705u 1.200000 3.7u 1.200000 3.705u 1.201500 4.7u 1.201500 4.705u 1.198500 5.7u 1.198500 5.705u 1.300000 6.7u 1.300000 6.705u 1.100000)
Vy2n y2ns 0 pwl(0u 1.199500 0.7u 1.199500 0.705u 1.200500 1.7u 1.200500 1.705u 1.200000 2.7u 1.200000 2.705u 1.200000 3.7u 1.200000 3.705u 1.198500 4.7u 1.198500 4.705u 1.201500 5.7u 1.201500 5.705u 1.100000 6.7u 1.100000 6.705u 1.300000)
Vy1p y1ps 0 pwl(0u 1.200000 0.7u 1.200000 0.705u 1.200000 1.7u 1.200000 1.705u 1.200500 2.7u 1.200500 2.705u 1.199500 3.7u 1.199500 3.705u 1.199000 4.7u 1.199000 4.705u 1.201000 5.7u 1.201000 5.705u 1.100500 6.7u 1.100500 6.705u 1.299500)
Vy1n y1ns 0 pwl(0u 1.200000 0.7u 1.200000 0.705u 1.200000 1.7u 1.200000 1.705u 1.199500 2.7u 1.199500 2.705u 1.200500 3.7u 1.200500 3.705u 1.201000 4.7u 1.201000 4.705u 1.199000 5.7u 1.199000 5.705u 1.299500 6.7u 1.299500 6.705u 1.100500)
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Ry1p y1ps y1p 1k
Ry1n y1ns y1n 1k
Xq y1p y1n y2p y2n clk q avdd 0 quantizer
Cq q 0 100f
.include /work/main/cells/quantizer.spice
.control
set num_threads=1
tran 0.2n 8u
let odiff = abs(v(xq.oa)-v(xq.ob))
let y2d = v(y2p)-v(y2n)
let expv = vector(8)
let expv[0] = 1
let expv[1] = 0
let expv[2] = 1
let expv[3] = 0
let expv[4] = 1
let expv[5] = 0
let expv[6] = 1
let expv[7] = 0
let nerr = 0
let tworst = 0
let k = 0
while k < 8
  let ts = k*1e-6 + 0.45e-6
  let tc = k*1e-6 + 9.5e-9
  meas tran qv find v(q) at=ts
  meas tran td when odiff=1.65 rise=1 from=tc
  let qb = qv gt 1.65
  let ex = expv[k]
  let tdn = (td - tc)*1e9
  echo "cycle $&k : q = $&qb expected $&ex t_dec_ns = $&tdn"
  if qb ne expv[k]
    let nerr = nerr + 1
  end
  if tdn gt tworst
    let tworst = tdn
  end
  let k = k + 1
end
meas tran kmax max y2d from=8n to=200n
meas tran kmin min y2d from=8n to=200n
let kick = 1000*max(abs(kmax-1e-3),abs(kmin-1e-3))
meas tran ia avg i(Vavdd) from=0 to=8u
let iua = -ia*1e6
echo "errors = $&nerr"
echo "t_dec_ns = $&tworst"
echo "kick_mv = $&kick"
echo "i_avdd_ua = $&iua"
.endc
.end
