comparator chatter on a slow noisy ramp
.param span=25m noise=1m noise_step=10n settle=200n
.param half={2*span/ramp}
.param t_start={settle} t_turn={settle + half} t_end={settle + 2*half}
.csparam half={half}
.csparam noise_step={noise_step}
.csparam t_start={t_start}
.csparam t_turn={t_turn}
.csparam t_end={t_end}

vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
vvm vm 0 {vref}
vramp ramp 0 pwl(0 {vref - span} {t_start} {vref - span} {t_turn} {vref + span} {t_end} {vref - span})
vnoise vp ramp dc 0 trrandom(2 {noise_step} 0 {noise} 0)
xdut vp vm out ibias vdd 0 comparator
cload out 0 {cload}

.tran {noise_step} {t_end}

.control
* refuse halves shorter than one noise step, which can show no chatter
if half lt noise_step
  echo Error: each half of the ramp lasts $&half s and is shorter than one noise step of $&noise_step s
  quit
end
run

* crossings of vdd/2 either way, each counted in the half that holds the sample after it
let threshold = v(vdd)[0]/2
let high = v(out) gt threshold
let last = length(high) - 1
let after = time[1,last]
let flips = high[1,last] ne high[0,last - 1]
let up = flips and (after gt t_start) and (after le t_turn)
let down = flips and (after gt t_turn) and (after le t_end)
let edges_up = floor(mean(up)*length(up) + 0.5)
let edges_down = floor(mean(down)*length(down) + 0.5)
print edges_up edges_down
.endc
.end
