Behavioural PLL loop at tt
* Run from /work/main: SPICE_USERINIT_DIR=/work/main/build/dev ngspice -b benches/dev/loop_behavioural.sp
.include /work/main/build/dev/header_tt.spice
.include benches/dev/behavioural.sp

* serializer stand-in
* Per side the inputs of two clkinv_8 (20 fF each) and 30 fF of wire.
.subckt serializer_load vss vdd in_p in_n
cp in_p vss 70f
cn in_n vss 70f
.ends serializer_load

.include circuits/top/pll.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* controls, band 8 and pump code 8
ven en 0 {vdd}
vmode mode 0 {vdd}
vbank0 bank0 0 0
vbank1 bank1 0 0
vbank2 bank2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vpreset preset 0 0
vhold hold 0 0

* divider reset, released before the first reference edge
vrst rst 0 pulse({vdd} 0 1n 100p 100p 10u 20u)

* reference, 0.5 ns ahead of the first divided edge
.param ref_delay=0.790n
vref ref_source 0 pulse(0 {vdd} {ref_delay - 50p} 100p 100p 4.9n 10n)
rref ref_source ref 50

xpll vdda vddd 0 ref en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early pll
xload 0 vddd clk_p clk_n serializer_load

.ic v(vtune)=0.85
.option method=trap

.control
set num_threads=1
save vtune ref div up dn early
tran 6.25p 1.2u 0 6.25p
wrdata build/dev/loop/loop_behavioural.dat v(vtune) v(ref) v(div) v(up) v(dn)
rusage all
.endc
.end
