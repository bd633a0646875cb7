hulmod whole modulator on transistors, a -6 dBFS tone for the comparison with the model
.include $ROOT/cells/hulmod.spice
.include $ROOT/cells/hulmod_int1.spice
.include $ROOT/cells/hulmod_int2.spice
.include $ROOT/cells/hulmod_int3.spice
.include $ROOT/cells/hulmod_flash.spice

* 0.3 V differential is -6 dBFS of the 0.6 V full scale
.param amplitude=0.3
* bin 7 of a 3072-cycle record, the coherent bin nearest 95 kHz above the window's DC lobe of seven
* bins, so HD3 (273 kHz) lies in the band; 2048 cycles would put the nearest bin inside that lobe
.param fin={7/(3072*25n)}
* two start-ups of 64 cycles, so that the record can be taken after one or after both, then 3072 cycles
.param cycles=3200
* tight = 1 reruns with reltol and the truncation tolerance tightened, for the convergence check
.param tight=0
.csparam amplitude={amplitude}
.csparam fin={fin}
.csparam tstop={cycles*25n}
.csparam tight={tight}

.include $ROOT/benches/modulator_fixture.inc

* input, VCM +- vin(t)/2 behind 100 ohm per side; the tone rises with the supply ramp
BINP inp_src 0 v=(0.6 + {amplitude/2}*sin({2*pi*fin}*time)) * min(time/{ramp}, 1)
RINP inp_src INP 100
BINN inn_src 0 v=(0.6 - {amplitude/2}*sin({2*pi*fin}*time)) * min(time/{ramp}, 1)
RINN inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(CODE0) v(CODE1) v(CODE2) v(vdd_src)
if tight > 0
  option reltol=1e-4 trtol=2 xtrtol=2
end
* the step cap of the DC bench at the low supply, where the comparators regenerate slowest
if vdd_cs < 1.1
  tran 1n $&tstop 0 0.1n
else
  tran 1n $&tstop
end
rusage time
wrdata validation.dat v(CODE0) v(CODE1) v(CODE2) v(vdd_src)
echo "amplitude $&amplitude fin $&fin tstop $&tstop tight $&tight" > validation.tone
.endc
.end
