fvc edge latch driving the real one-shot at mid code: FIN edges to packets from 1 to 3 MHz, wide pulses, over-range flag, calibration select
.include spice/edge.spice
.include spice/lsu.spice
.include spice/lsd.spice
.include spice/oneshot.spice
.include spice/trimdac.spice
.include spice/rampcomp.spice
.include spice/bias.spice
.include spice/sink.spice
.include spice/ota.spice
.include spice/incomp.spice
.option num_threads=1

* Figures (counts are whole numbers; rising crossings of FIN at half of VDDD, of Q and CMP at
* half of VDD):
*   missed_20ns_high     FIN edges less Q pulses, section A (0 expected)
*   missed_20ns_low      FIN edges less Q pulses, section B (0 expected)
*   extra_wide           Q pulses beyond FIN's edges in B, whose last edge is held high 1.5 us (0)
*   missed_1p1mhz        FIN edges less Q pulses, section C (0)
*   ovr_1p1mhz           1 if OVR rose above half of VDD in C, else 0 (0 expected)
*   ovr_2p5mhz           1 if OVR rose above half of VDD in D, else 0 (1 expected)
*   qrate_2p5mhz_mhz     Q's rate in D, MHz: the one-shot back to back, not half of it
*   qrate_3mhz_mhz       Q's rate in E, MHz
*   rate_ratio_3m_2p5m   qrate in E over qrate in D (at least 1: the output must not fall)
*   sel_fin_packets      Q pulses while SEL is high, FIN toggles and CMP is low (0)
*   sel_fin_trig_max_v   TRIG's highest level then, V
*   sel_cmp_pulses       CMP pulses while SEL is high (2, from the source)
*   sel_cmp_packets      Q pulses then (equal to sel_cmp_pulses)
* A count of FIN edges or CMP pulses other than the sources' stops the deck with an error.

* SUPPLIES: 2 us ramps
VVDD vdds 0 pwl(0 0 2u {vdd})
RVDD vdds vdd 1
VVDDD vddds 0 pwl(0 0 2u {vddd})
RVDDD vddds vddd 1

* BIAS AND REFERENCE
* The one-shot takes IRDAC and IBRC, the sink IRSNK and VCN; IBOTA and IBINC are loaded by the
* integrator's OTA and the input comparator, their next stages in the fvc.
VREFS vrs 0 pwl(0 0 2u 0.8)
RREF vrs vth 100
CPADREF vth 0 2p $ estimate, bond pad and protection of the VREF pin
Xbias vth ibota ibinc ibrc irdac irsnk vcn vcp vph vdd 0 bias
Xota vth vth otaout ibota ch chb vdd 0 ota
RCH 0 ch 1k $ chopper state low
RCHB vdd chb 1k
COTA otaout 0 5p
Xinc vth vth incout ibinc vdd 0 incomp
CINC incout 0 15f

* FIN: 1.2 V logic through 1 kOhm with 2 ns edges; widths are taken at half level
* The sections follow one another on one line of series sources, each idle outside its time:
* A  1 MHz, 20 ns high: edges at 3 and 4 us
* B  1 MHz, 20 ns low: high from 5 to 5.98 us, then from 6 us held high to 7.5 us
* C  1.1 MHz, half width: edges at 8 and 8.909 us
* D  2.5 MHz, half width: 6 edges from 10 us
* E  3 MHz, half width: 5 edges from 12.4 us; D and E keep the one-shot busy from 10 us on
* F  1 MHz, half width: edges at 15.8 and 16.8 us, while SEL is high (from 15.3 us)
VFA fins fa pulse(0 {vddd} 3u 2n 2n 18n 1u 2)
VFB fa fb pulse(0 {vddd} 5u 2n 2n 978n 1u 1)
VFBH fb fbh pulse(0 {vddd} 6u 2n 2n 1498n 10u 1)
VFC fbh fc pulse(0 {vddd} 8u 2n 2n 452.545n 909.091n 2)
VFD fc fd pulse(0 {vddd} 10u 2n 2n 198n 400n 6)
VFE fd fe pulse(0 {vddd} 12.4u 2n 2n 164.667n 333.333n 5)
VFF fe 0 pulse(0 {vddd} 15.8u 2n 2n 498n 1u 2)
RFIN fins fin 1k
CPADFIN fin 0 1p $ estimate, bond pad and protection of the FIN pin

* CMP: as from the input comparator, at VDD levels through 1 kOhm; low, then two 100 ns
* pulses at 17.4 and 18.25 us while SEL is high
VCMP cmps 0 pulse(0 {vdd} 17.4u 2n 2n 98n 0.85u 2)
RCMP cmps cmp 1k
CWCMP cmp 0 15f $ estimate, comparator to the edge latch

* SEL, SELB: calibration select from its level shifter, VDD levels through 1 kOhm; SEL rises
* at 15.3 us, with the one-shot idle
VSEL sels 0 pwl(0 0 15.3u 0 15.302u {vdd})
RSEL sels sel 1k
VSELB selbs 0 pwl(0 0 2u {vdd} 15.3u {vdd} 15.302u 0)
RSELB selbs selb 1k
CWSEL sel 0 10f $ estimate
CWSELB selb 0 10f $ estimate

* EDGE LATCH
Xdut fin cmp sel selb q trig ovr vdd vddd 0 edge
CWTRIG trig 0 15f $ estimate, edge latch to one-shot

* MID CODE 128 FROM THE LEVEL SHIFTERS
RT7 vdd t7 1k
RT6 0 t6 1k
RT5 0 t5 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k
RTB7 0 tb7 1k
RTB6 vdd tb6 1k
RTB5 vdd tb5 1k
RTB4 vdd tb4 1k
RTB3 vdd tb3 1k
RTB2 vdd tb2 1k
RTB1 vdd tb1 1k
RTB0 vdd tb0 1k

* ONE-SHOT
Xos trig t7 t6 t5 t4 t3 t2 t1 t0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vth irdac ibrc vcp vph p pb q vdd 0 oneshot

* LOADS: the packet sink into the summing node, the output shifters of QOUT and OVR
VSUMS sums 0 0.8
RSUM sums sum 1k
Xsink irsnk sum vdd p pb vcn vdd 0 sink
CWP p 0 20f $ estimate, one-shot to the sink's steering gate
CWPB pb 0 20f $ estimate, as P
CWQ q 0 10f $ estimate, one-shot to the output shifter and the edge latch
Xqout q qout vddd 0 lsd
CQOUT qout 0 50f
CWOVR ovr 0 10f $ estimate, edge latch to its output shifter
Xovr ovr ovrout vddd 0 lsd
COVROUT ovrout 0 50f

.csparam vddc={vdd}
.csparam vdddc={vddd}
* Step limit 10 ns: the edges' steps come from the truncation-error control. With 20 ns a
* development run at tt stopped at a FIN edge (6 us, timestep too small at node vdd).
* CPU: 264, 255 and 243 s at tt, slow_cold and fast_hot (ngspice-45, one thread; 290, 297
* and 281 s with every core of the machine busy),
* against a target of 90 s, unmet: each packet costs about 1100 time steps, some 800 of them in
* the one-shot's own edges (in development runs with a 5 ns limit, a 1 MHz period took 1000
* steps with TRIG from a source and 1340 with this latch and FIN), at about 10 ms a step for
* the bias, one-shot, DAC and latch, and the cases take 15 to 17 packets.
.save v(fin) v(q) v(ovr) v(cmp) v(trig)
.tran 1n 19.1u 0 10n
.control
run
* Rising crossings of FIN (half of VDDD) and of Q and CMP (half of VDD), each taken at the
* linear interpolation between the two points that straddle it, counted in windows
let tt = time
let n = length(tt)
let m = n - 1
let t0 = tt[0,n-2]
let t1 = tt[1,n-1]
let qh = vddc / 2
let fh = vdddc / 2
let vq = v(q)
let q0 = vq[0,n-2]
let q1 = vq[1,n-1]
let qr = (q0 lt qh) * (q1 ge qh)
let tq = t0 + (qh - q0) * (t1 - t0) / (q1 - q0 + 1e-12)
let vf = v(fin)
let f0 = vf[0,n-2]
let f1 = vf[1,n-1]
let fr = (f0 lt fh) * (f1 ge fh)
let tf = t0 + (fh - f0) * (t1 - t0) / (f1 - f0 + 1e-12)
let vc = v(cmp)
let c0 = vc[0,n-2]
let c1 = vc[1,n-1]
let cr = (c0 lt qh) * (c1 ge qh)
let tc = t0 + (qh - c0) * (t1 - t0) / (c1 - c0 + 1e-12)

* windows: A 2.9 to 4.9 us, B 4.9 to 7.9, C 7.9 to 9.9, D 9.9 to 12.35 and E 12.35 to 14.3
* (FIN's edges), SEL with FIN alone 15.4 to 17.35, SEL with CMP pulses 17.35 to 19.1
let nfa = mean(fr * (tf ge 2.9u) * (tf lt 4.9u)) * m
let nqa = mean(qr * (tq ge 2.9u) * (tq lt 4.9u)) * m
let nfb = mean(fr * (tf ge 4.9u) * (tf lt 7.9u)) * m
let nqb = mean(qr * (tq ge 4.9u) * (tq lt 7.9u)) * m
let nfc = mean(fr * (tf ge 7.9u) * (tf lt 9.9u)) * m
let nqc = mean(qr * (tq ge 7.9u) * (tq lt 9.9u)) * m
let nfd = mean(fr * (tf ge 9.9u) * (tf lt 12.35u)) * m
let nfe = mean(fr * (tf ge 12.35u) * (tf lt 14.3u)) * m
let nff = mean(fr * (tf ge 15.4u) * (tf lt 17.35u)) * m
let nq1 = mean(qr * (tq ge 15.4u) * (tq lt 17.35u)) * m
let nq2 = mean(qr * (tq ge 17.35u) * (tq lt 19.1u)) * m
let nc2 = mean(cr * (tc ge 17.35u) * (tc lt 19.1u)) * m
* the sources' edges as the pins see them: any other count means the measurement is broken
if (abs(nfa - 2) gt 0.1) or (abs(nfb - 2) gt 0.1) or (abs(nfc - 2) gt 0.1)
  echo "error: FIN edges counted in windows A, B, C differ from the sources' 2, 2, 2"
  quit 1
end
if (abs(nfd - 6) gt 0.1) or (abs(nfe - 5) gt 0.1) or (abs(nff - 2) gt 0.1) or (abs(nc2 - 2) gt 0.1)
  echo "error: FIN edges in D, E, F or CMP pulses counted differ from the sources' 6, 5, 2, 2"
  quit 1
end

* Q's rate over whole periods from the first to the last rise in D and in E. The windows hold
* only rises that follow a packet back to back: D's opens at 10.3 us, after the packet that D's
* first edge starts from idle; the rises nearest 12.45 us lie 0.06 us or more from it at every
* corner (12.383 us at tt, 12.600 us at fast_hot)
let wd = qr * (tq ge 10.3u) * (tq lt 12.45u)
let nqd = mean(wd) * m
let we = qr * (tq ge 12.45u) * (tq lt 15u)
let nqe = mean(we) * m
* a rate needs two rises in its window; a latch that drops every second edge still gives two
* in D (at 1.25 MHz), so its rate is printed and judged rather than refused
if (nqd lt 1.9) or (nqe lt 1.9)
  echo "error: fewer than two Q pulses in a rate window"
  quit 1
end
let tdl = vecmax(tq * wd)
let tdf = vecmin(tq * wd + (1 - wd))
let tel = vecmax(tq * we)
let tef = vecmin(tq * we + (1 - we))
let rated = (nqd - 1) / (tdl - tdf)
let ratee = (nqe - 1) / (tel - tef)

* OVR: its highest level in C (its first edge to the last packet's end) and in D
let vo = v(ovr)
let ovrc = vecmax(vo * (tt ge 7.9u) * (tt lt 9.9u))
let ovrd = vecmax(vo * (tt ge 9.9u) * (tt lt 12.45u))
* TRIG's highest level while SEL is high, FIN toggles and CMP is low
let sel_fin_trig_max_v = vecmax(v(trig) * (tt ge 15.4u) * (tt lt 17.35u))

let missed_20ns_high = nfa - nqa
let missed_20ns_low = nfb - nqb
let extra_wide = nqb - nfb
if extra_wide lt 0
  let extra_wide = 0
end
let missed_1p1mhz = nfc - nqc
let ovr_1p1mhz = ovrc gt qh
let ovr_2p5mhz = ovrd gt qh
let rate_ratio_3m_2p5m = ratee / rated
let qrate_2p5mhz_mhz = rated / 1e6
let qrate_3mhz_mhz = ratee / 1e6
let sel_fin_packets = nq1
let sel_cmp_pulses = nc2
let sel_cmp_packets = nq2
print missed_20ns_high missed_20ns_low extra_wide missed_1p1mhz ovr_1p1mhz ovr_2p5mhz
print rate_ratio_3m_2p5m qrate_2p5mhz_mhz qrate_3mhz_mhz
print sel_fin_packets sel_fin_trig_max_v sel_cmp_pulses sel_cmp_packets
rusage time
shell ps -C ngspice -o times -o args
.endc
.end
