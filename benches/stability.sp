regulator loop gain from the closed-loop response to vref, codes 0, 16 and 31, bleed only to full load
.param vdd=1.8
.param iful=0.31u
.param ibuffer=1.05u
.include ../cells/retention_dac.spice
.include ../cells/regulator.spice
.include ../cells/buffer_rest.spice

vdd0 vdd 0 {vdd}
rone vdd hi 1k
rzero lo 0 1k
rsl vdd sleep 1k

* one dac a code; vref and vrail drive the two sides of the input pair, so the loop gain is t / (1 - t) with t = vrail / vref
xd31 vdd 0 hi hi hi hi hi lo lo lo dac31 kn31 retention_dac
xd16 vdd 0 lo lo lo lo hi lo lo lo dac16 kn16 retention_dac
xd0 vdd 0 lo lo lo lo lo lo lo lo dac0 kn0 retention_dac

* loads a code
* m: the buffer alone; l: the buffer with 300 pf more; s: 65 pf alone
* b: bleed only; f: the ff 70 c buffer leakage added, or the whole buffer's leakage as a sink with 65 pf alone
vin31bm dac31 rail31bm_ref dc 0 ac 1
xrail31bm vdd 0 rail31bm_ref rail31bm sleep regulator
xb31bm rail31bm 0 buffer_rest
vin31bl dac31 rail31bl_ref dc 0 ac 1
xrail31bl vdd 0 rail31bl_ref rail31bl sleep regulator
xb31bl rail31bl 0 buffer_rest
xc31bl rail31bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
vin31bs dac31 rail31bs_ref dc 0 ac 1
xrail31bs vdd 0 rail31bs_ref rail31bs sleep regulator
xc31bs rail31bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
vin31fm dac31 rail31fm_ref dc 0 ac 1
xrail31fm vdd 0 rail31fm_ref rail31fm sleep regulator
xb31fm rail31fm 0 buffer_rest
i31fm rail31fm 0 {iful}
vin31fl dac31 rail31fl_ref dc 0 ac 1
xrail31fl vdd 0 rail31fl_ref rail31fl sleep regulator
xb31fl rail31fl 0 buffer_rest
xc31fl rail31fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i31fl rail31fl 0 {iful}
vin31fs dac31 rail31fs_ref dc 0 ac 1
xrail31fs vdd 0 rail31fs_ref rail31fs sleep regulator
xc31fs rail31fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i31fs rail31fs 0 {ibuffer}

vin16bm dac16 rail16bm_ref dc 0 ac 1
xrail16bm vdd 0 rail16bm_ref rail16bm sleep regulator
xb16bm rail16bm 0 buffer_rest
vin16bl dac16 rail16bl_ref dc 0 ac 1
xrail16bl vdd 0 rail16bl_ref rail16bl sleep regulator
xb16bl rail16bl 0 buffer_rest
xc16bl rail16bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
vin16bs dac16 rail16bs_ref dc 0 ac 1
xrail16bs vdd 0 rail16bs_ref rail16bs sleep regulator
xc16bs rail16bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
vin16fm dac16 rail16fm_ref dc 0 ac 1
xrail16fm vdd 0 rail16fm_ref rail16fm sleep regulator
xb16fm rail16fm 0 buffer_rest
i16fm rail16fm 0 {iful}
vin16fl dac16 rail16fl_ref dc 0 ac 1
xrail16fl vdd 0 rail16fl_ref rail16fl sleep regulator
xb16fl rail16fl 0 buffer_rest
xc16fl rail16fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i16fl rail16fl 0 {iful}
vin16fs dac16 rail16fs_ref dc 0 ac 1
xrail16fs vdd 0 rail16fs_ref rail16fs sleep regulator
xc16fs rail16fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i16fs rail16fs 0 {ibuffer}

vin0bm dac0 rail0bm_ref dc 0 ac 1
xrail0bm vdd 0 rail0bm_ref rail0bm sleep regulator
xb0bm rail0bm 0 buffer_rest
vin0bl dac0 rail0bl_ref dc 0 ac 1
xrail0bl vdd 0 rail0bl_ref rail0bl sleep regulator
xb0bl rail0bl 0 buffer_rest
xc0bl rail0bl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
vin0bs dac0 rail0bs_ref dc 0 ac 1
xrail0bs vdd 0 rail0bs_ref rail0bs sleep regulator
xc0bs rail0bs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
vin0fm dac0 rail0fm_ref dc 0 ac 1
xrail0fm vdd 0 rail0fm_ref rail0fm sleep regulator
xb0fm rail0fm 0 buffer_rest
i0fm rail0fm 0 {iful}
vin0fl dac0 rail0fl_ref dc 0 ac 1
xrail0fl vdd 0 rail0fl_ref rail0fl sleep regulator
xb0fl rail0fl 0 buffer_rest
xc0fl rail0fl 0 sky130_fd_pr__cap_mim_m3_1 w=300 l=500
i0fl rail0fl 0 {iful}
vin0fs dac0 rail0fs_ref dc 0 ac 1
xrail0fs vdd 0 rail0fs_ref rail0fs sleep regulator
xc0fs rail0fs 0 sky130_fd_pr__cap_mim_m3_1 w=180 l=180
i0fs rail0fs 0 {ibuffer}

.control
set num_threads=1
set cases = ( rail31bm rail31bl rail31bs rail31fm rail31fl rail31fs rail16bm rail16bl rail16bs rail16fm rail16fl rail16fs rail0bm rail0bl rail0bs rail0fm rail0fl rail0fs )
set reference = _ref
set hold = .hold
set ramp = .ramp
save vdd
foreach case $cases
  save $case $case$reference x$case$hold x$case$ramp
end
op

* a regulator left holding in the operating point senses its replica, not the rail
foreach case $cases
  if v(x$case$hold) > 0.2 or v(x$case$ramp) < v(vdd) - 0.2
    echo "operating point left $case holding"
    quit 1
  end
end
ac dec 40 1 100meg

let pm_min_deg = 360
foreach case $cases
  let loop = (v($case) / v($case$reference)) / (1 - v($case) / v($case$reference))
  let magnitude = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac ugf when magnitude=0 fall=1
  meas ac phase_ugf find phase when magnitude=0 fall=1
  let pm_deg = 180 + phase_ugf
  echo "pm_deg = $&pm_deg"
  let ugf_khz = ugf / 1000
  echo "ugf_khz = $&ugf_khz"
  if pm_deg < pm_min_deg
    let pm_min_deg = pm_deg
  end
end
echo "pm_min_deg = $&pm_min_deg"

* loop gain at 1 hz, bleed only, codes 0 and 31
foreach case rail0bm rail31bm
  let loop = (v($case) / v($case$reference)) / (1 - v($case) / v($case$reference))
  let magnitude = db(loop)
  meas ac gain find magnitude at=1
  echo "loop_gain_1hz_db = $&gain"
end
.endc
.end
