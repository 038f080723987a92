Lonket injected charge per code against a feedback capacitor
.include ../netlist/lonket_testcharge.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 10 $ reference buffer output, 0.05 % of R

* Codes 0, 31, 64 and 127, each set while the plate is on vss, then 3 us of
* plate on vdac and the charge step as inj rises
Vb0 d0 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0 18u 0 18.0002u {vdd})
Vb1 d1 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0 18u 0 18.0002u {vdd})
Vb2 d2 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0 18u 0 18.0002u {vdd})
Vb3 d3 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0 18u 0 18.0002u {vdd})
Vb4 d4 0 pwl(0 0 6u 0 6.0002u {vdd} 12u {vdd} 12.0002u 0 18u 0 18.0002u {vdd})
Vb5 d5 0 pwl(0 0 18u 0 18.0002u {vdd})
Vb6 d6 0 pwl(0 0 12u 0 12.0002u {vdd})
Vinj inj_d 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 4.5u 0 4.5002u {vdd}
+ 7.5u {vdd} 7.5002u 0 10.5u 0 10.5002u {vdd} 13.5u {vdd} 13.5002u 0 16.5u 0 16.5002u {vdd}
+ 19.5u {vdd} 19.5002u 0 22.5u 0 22.5002u {vdd})

* kit logic buffers, as the sequencer drives the block
Xbuf0 b0 d0 vdd 0 sg13g2_buf_1
Xbuf1 b1 d1 vdd 0 sg13g2_buf_1
Xbuf2 b2 d2 vdd 0 sg13g2_buf_1
Xbuf3 b3 d3 vdd 0 sg13g2_buf_1
Xbuf4 b4 d4 vdd 0 sg13g2_buf_1
Xbuf5 b5 d5 vdd 0 sg13g2_buf_1
Xbuf6 b6 d6 vdd 0 sg13g2_buf_1
Xbufinj inj inj_d vdd 0 sg13g2_buf_1

* CSA input held at its rest by a large capacitor, whose step is the charge
Vhold hold_source 0 0.3
Rhold hold_source qout 10k
Chold qout 0 100n

Xtc vdd 0 vref b0 b1 b2 b3 b4 b5 b6 inj vdac qout lonket_testcharge

* The feedback capacitor's geometry in the kit's cmim, measured at the same
* corner, so the ratio of the two holds at every cap corner.
Vfeedback feedback_top 0 dc 0.3 ac 1
XCfeedback feedback_top 0 cap_cmim w=73u l=73u

.control
set num_threads=1
save v(vdac) v(inj) v(qout) i(Vfeedback)
tran 2n 24u 0 20n
let plate = v(vdac)
let inject = v(inj)
let held = v(qout)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata inject.txt plate inject held

* feedback capacitor from its current at 100 kHz
ac lin 1 100k 100k
let feedback_current = i(Vfeedback)
wrdata feedback.txt feedback_current
.endc
.end
