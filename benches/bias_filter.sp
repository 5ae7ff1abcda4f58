* bias_filter: tail current after EN from an empty filter, a quench, a band change, six quenches and a late IREF

* SUPPLIES
* The copies under test power up from 0 V, so that every filter starts empty. Each main copy has its
* own supply, so that its own current can be read, and takes IREF from the shared one.
vm0 vm0 0 pwl(0 0 100n {vdd})
vm3 vm3 0 pwl(0 0 100n {vdd})
vm7 vm7 0 pwl(0 0 100n {vdd})
vtest vtest 0 pwl(0 0 100n {vdd})
vdd vdd 0 {vdd}
vdrain drain 0 1.0

* REFERENCE CURRENTS
* the late copies get IREF 1 us after EN
irefm0 vtest irefm0 pwl(0 0 100n 100u)
irefb0 vtest irefb0 pwl(0 0 100n 100u)
irefl0 vtest irefl0 pwl(0 0 1.2u 0 1.201u 100u)
irefrh0 vdd irefrh0 100u
irefrl0 vdd irefrl0 100u
irefm3 vtest irefm3 pwl(0 0 100n 100u)
irefb3 vtest irefb3 pwl(0 0 100n 100u)
irefl3 vtest irefl3 pwl(0 0 1.2u 0 1.201u 100u)
irefrh3 vdd irefrh3 100u
irefrl3 vdd irefrl3 100u
irefm7 vtest irefm7 pwl(0 0 100n 100u)
irefb7 vtest irefb7 pwl(0 0 100n 100u)
irefl7 vtest irefl7 pwl(0 0 1.2u 0 1.201u 100u)
irefrh7 vdd irefrh7 100u
irefrl7 vdd irefrl7 100u

* ENABLE AND BAND
* EN first at 0.2 us, then six quenches of two REF cycles, 5.4 us apart, as in a calibration
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd} 5560.0n {vdd} 5560.1n 0 5600.0n 0 5600.1n {vdd} 10960.0n {vdd} 10960.1n 0 11000.0n 0 11000.1n {vdd} 16360.0n {vdd} 16360.1n 0 16400.0n 0 16400.1n {vdd} 21760.0n {vdd} 21760.1n 0 21800.0n 0 21800.1n {vdd} 27160.0n {vdd} 27160.1n 0 27200.0n 0 27200.1n {vdd} 32560.0n {vdd} 32560.1n 0 32600.0n 0 32600.1n {vdd})
ren en_src en 1k
* the band-change copies run the high band, then the low band, then the high band again, each change while EN is low
vband band_src 0 pwl(0 {vdd} 5.58u {vdd} 5.5801u 0 10.98u 0 10.9801u {vdd})
rband band_src band 1k
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k

* CODE 0
xm0 vm0 0 irefm0 en high low low low low low low vbpm0 vbsm0 vbbm0 vbdm0 vcalm0 fintank_bias
xb0 vtest 0 irefb0 en band low low low low low low vbpb0 vbsb0 vbbb0 vbdb0 vcalb0 fintank_bias
xl0 vtest 0 irefl0 en high low low low low low low vbpl0 vbsl0 vbbl0 vbdl0 vcall0 fintank_bias
xrh0 vdd 0 irefrh0 high high low low low low low low vbprh0 vbsrh0 vbbrh0 vbdrh0 vcalrh0 fintank_bias
xrl0 vdd 0 irefrl0 high low low low low low low low vbprl0 vbsrl0 vbbrl0 vbdrl0 vcalrl0 fintank_bias
vsm0 drain dm0 0
xtm0 dm0 vbpm0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbp0 drain dbp0 0
xtbp0 dbp0 vbpb0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbs0 drain dbs0 0
xtbs0 dbs0 vbsb0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsl0 drain dl0 0
xtl0 dl0 vbpl0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrh0 drain drh0 0
xtrh0 drh0 vbprh0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrl0 drain drl0 0
xtrl0 drl0 vbsrl0 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4

* CODE 3
xm3 vm3 0 irefm3 en high low high high low low low vbpm3 vbsm3 vbbm3 vbdm3 vcalm3 fintank_bias
xb3 vtest 0 irefb3 en band low high high low high high vbpb3 vbsb3 vbbb3 vbdb3 vcalb3 fintank_bias
xl3 vtest 0 irefl3 en high low high high low low low vbpl3 vbsl3 vbbl3 vbdl3 vcall3 fintank_bias
xrh3 vdd 0 irefrh3 high high low high high low low low vbprh3 vbsrh3 vbbrh3 vbdrh3 vcalrh3 fintank_bias
xrl3 vdd 0 irefrl3 high low low low low low high high vbprl3 vbsrl3 vbbrl3 vbdrl3 vcalrl3 fintank_bias
vsm3 drain dm3 0
xtm3 dm3 vbpm3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbp3 drain dbp3 0
xtbp3 dbp3 vbpb3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbs3 drain dbs3 0
xtbs3 dbs3 vbsb3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsl3 drain dl3 0
xtl3 dl3 vbpl3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrh3 drain drh3 0
xtrh3 drh3 vbprh3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrl3 drain drl3 0
xtrl3 drl3 vbsrl3 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4

* CODE 7
xm7 vm7 0 irefm7 en high high high high low low low vbpm7 vbsm7 vbbm7 vbdm7 vcalm7 fintank_bias
xb7 vtest 0 irefb7 en band high high high high high high vbpb7 vbsb7 vbbb7 vbdb7 vcalb7 fintank_bias
xl7 vtest 0 irefl7 en high high high high low low low vbpl7 vbsl7 vbbl7 vbdl7 vcall7 fintank_bias
xrh7 vdd 0 irefrh7 high high high high high low low low vbprh7 vbsrh7 vbbrh7 vbdrh7 vcalrh7 fintank_bias
xrl7 vdd 0 irefrl7 high low low low low high high high vbprl7 vbsrl7 vbbrl7 vbdrl7 vcalrl7 fintank_bias
vsm7 drain dm7 0
xtm7 dm7 vbpm7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbp7 drain dbp7 0
xtbp7 dbp7 vbpb7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsbs7 drain dbs7 0
xtbs7 dbs7 vbsb7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsl7 drain dl7 0
xtl7 dl7 vbpl7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrh7 drain drh7 0
xtrh7 drh7 vbprh7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4
vsrl7 drain drl7 0
xtrl7 drl7 vbsrl7 0 0 sky130_fd_pr__nfet_01v8 w=144 l=0.75 nf=24 ad=20.88 as=21.75 pd=152.1 ps=158.4

.control
set num_threads=1
save i(vsm0) i(vsbp0) i(vsbs0) i(vsl0) i(vsrh0) i(vsrl0) i(vm0) xm0.filter_p xm0.diode_p xm0.done i(vsm3) i(vsbp3) i(vsbs3) i(vsl3) i(vsrh3) i(vsrl3) i(vm3) xm3.filter_p xm3.diode_p xm3.done i(vsm7) i(vsbp7) i(vsbs7) i(vsl7) i(vsrh7) i(vsrl7) i(vm7) xm7.filter_p xm7.diode_p xm7.done en
tran 1n 32.7u 0 20n
linearize
set wr_singlescale
wrdata filter_wave.txt i(vsm0) i(vsbp0) i(vsbs0) i(vsl0) i(vsrh0) i(vsrl0) i(vm0) xm0.filter_p xm0.diode_p xm0.done i(vsm3) i(vsbp3) i(vsbs3) i(vsl3) i(vsrh3) i(vsrl3) i(vm3) xm3.filter_p xm3.diode_p xm3.done i(vsm7) i(vsbp7) i(vsbs7) i(vsl7) i(vsrh7) i(vsrl7) i(vm7) xm7.filter_p xm7.diode_p xm7.done
.endc
.end
