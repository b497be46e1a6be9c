vstep under the load of eight trim dacs testbench


vsup vdd 0 {vdd}
rpwrdn pwrdn 0 1k
xbias vdd 0 pwrdn 0 0 vdd vbn vstep vreset bias

* loads of vbn and vreset
xtails tail vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=128
vtail tail 0 0.4
rarray vreset array 150
xarray array 0 cap_cmim w=70u l=70u m=10

* sig and ref nodes of the channels, with 1 GOhm in place of the reset switches for
* the operating point
vhold hold 0 0.7

* the start-up is tested in the bias testbench
.nodeset v(xbias.kick)={vdd} v(xbias.vn)=0.4

* channel k steps from 4 ns into phase k+1 to 4 ns into phase k+7, code 37
vstep0 stepsrc0 0 pulse(0 {vdd} 12n 100p 100p 47.9n 64n)
vrest0 restsrc0 0 pulse({vdd} 0 12n 100p 100p 47.9n 64n)
rstep0 stepsrc0 step0 1k
rrest0 restsrc0 rest0 1k
xdac0 vdd 0 vstep step0 rest0 0 vdd 0 vdd 0 0 vdd sig0 ref0 trimdac
xsig0 sig0 hold cap_cmim w=51.6u l=51.6u
xref0 ref0 hold cap_cmim w=51.6u l=51.6u
rsig0 sig0 hold 1g
rref0 ref0 hold 1g

vstep1 stepsrc1 0 pulse(0 {vdd} 20n 100p 100p 47.9n 64n)
vrest1 restsrc1 0 pulse({vdd} 0 20n 100p 100p 47.9n 64n)
rstep1 stepsrc1 step1 1k
rrest1 restsrc1 rest1 1k
xdac1 vdd 0 vstep step1 rest1 0 vdd 0 vdd 0 0 vdd sig1 ref1 trimdac
xsig1 sig1 hold cap_cmim w=51.6u l=51.6u
xref1 ref1 hold cap_cmim w=51.6u l=51.6u
rsig1 sig1 hold 1g
rref1 ref1 hold 1g

vstep2 stepsrc2 0 pulse(0 {vdd} 28n 100p 100p 47.9n 64n)
vrest2 restsrc2 0 pulse({vdd} 0 28n 100p 100p 47.9n 64n)
rstep2 stepsrc2 step2 1k
rrest2 restsrc2 rest2 1k
xdac2 vdd 0 vstep step2 rest2 0 vdd 0 vdd 0 0 vdd sig2 ref2 trimdac
xsig2 sig2 hold cap_cmim w=51.6u l=51.6u
xref2 ref2 hold cap_cmim w=51.6u l=51.6u
rsig2 sig2 hold 1g
rref2 ref2 hold 1g

vstep3 stepsrc3 0 pulse(0 {vdd} 36n 100p 100p 47.9n 64n)
vrest3 restsrc3 0 pulse({vdd} 0 36n 100p 100p 47.9n 64n)
rstep3 stepsrc3 step3 1k
rrest3 restsrc3 rest3 1k
xdac3 vdd 0 vstep step3 rest3 0 vdd 0 vdd 0 0 vdd sig3 ref3 trimdac
xsig3 sig3 hold cap_cmim w=51.6u l=51.6u
xref3 ref3 hold cap_cmim w=51.6u l=51.6u
rsig3 sig3 hold 1g
rref3 ref3 hold 1g

vstep4 stepsrc4 0 pulse(0 {vdd} 44n 100p 100p 47.9n 64n)
vrest4 restsrc4 0 pulse({vdd} 0 44n 100p 100p 47.9n 64n)
rstep4 stepsrc4 step4 1k
rrest4 restsrc4 rest4 1k
xdac4 vdd 0 vstep step4 rest4 0 vdd 0 vdd 0 0 vdd sig4 ref4 trimdac
xsig4 sig4 hold cap_cmim w=51.6u l=51.6u
xref4 ref4 hold cap_cmim w=51.6u l=51.6u
rsig4 sig4 hold 1g
rref4 ref4 hold 1g

vstep5 stepsrc5 0 pulse(0 {vdd} 52n 100p 100p 47.9n 64n)
vrest5 restsrc5 0 pulse({vdd} 0 52n 100p 100p 47.9n 64n)
rstep5 stepsrc5 step5 1k
rrest5 restsrc5 rest5 1k
xdac5 vdd 0 vstep step5 rest5 0 vdd 0 vdd 0 0 vdd sig5 ref5 trimdac
xsig5 sig5 hold cap_cmim w=51.6u l=51.6u
xref5 ref5 hold cap_cmim w=51.6u l=51.6u
rsig5 sig5 hold 1g
rref5 ref5 hold 1g

vstep6 stepsrc6 0 pulse(0 {vdd} 60n 100p 100p 47.9n 64n)
vrest6 restsrc6 0 pulse({vdd} 0 60n 100p 100p 47.9n 64n)
rstep6 stepsrc6 step6 1k
rrest6 restsrc6 rest6 1k
xdac6 vdd 0 vstep step6 rest6 0 vdd 0 vdd 0 0 vdd sig6 ref6 trimdac
xsig6 sig6 hold cap_cmim w=51.6u l=51.6u
xref6 ref6 hold cap_cmim w=51.6u l=51.6u
rsig6 sig6 hold 1g
rref6 ref6 hold 1g

vstep7 stepsrc7 0 pulse(0 {vdd} 4n 100p 100p 47.9n 64n)
vrest7 restsrc7 0 pulse({vdd} 0 4n 100p 100p 47.9n 64n)
rstep7 stepsrc7 step7 1k
rrest7 restsrc7 rest7 1k
xdac7 vdd 0 vstep step7 rest7 0 vdd 0 vdd 0 0 vdd sig7 ref7 trimdac
xsig7 sig7 hold cap_cmim w=51.6u l=51.6u
xref7 ref7 hold cap_cmim w=51.6u l=51.6u
rsig7 sig7 hold 1g
rref7 ref7 hold 1g

.control
save v(vstep) v(vdd)
op
let supply = v(vdd)
set corner_vdd = $&supply
set corner_temp = $temp
set means = ( )
set loaded = -1
foreach t -40 27 85
  option temp=$t
  foreach v 1.08 1.2 1.32
    alter vsup dc=$v
    foreach k 0 1 2 3 4 5 6 7
      let delay = 8*$k + 12
      if delay ge 64
        let delay = delay - 64
      end
      let delay = delay*1e-9
      alter @vstep$k[pulse] = [ 0 $v $&delay 100p 100p 47.9n 64n ]
      alter @vrest$k[pulse] = [ $v 0 $&delay 100p 100p 47.9n 64n ]
    end
    * vstep settles with about 30 ns, so the last three frames are averaged
    * a 0.1 ns cap read the same loaded vstep at tt to 1 uV and a drift 0.0004% higher
    tran 0.5n 448n
    let mean = -1
    meas tran mean avg v(vstep) from=256n to=448n
    if mean gt 0
      echo "vstep at $t C and $v V: $&mean V"
      set means = ( $means $&mean )
      if $t eq $corner_temp and abs($v - $corner_vdd) lt 1e-3
        set loaded = $&mean
      end
    else
      echo "vstep: no average at $t C and $v V"
    end
    destroy
  end
end
compose points values $means
if length(points) eq 9 and $loaded gt 0
  let drift = (vecmax(points) - vecmin(points))/mean(points)*100
  echo "temp_c = $corner_temp"
  echo "vdd_v = $corner_vdd"
  echo "vstep_loaded_v = $loaded"
  echo "vstep_drift_pct = $&drift"
else
  echo "vstep: a point is missing, so no figure is printed"
end
.endc
.end
