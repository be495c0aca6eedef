* settling after the tone change's break: the last period whose amplitude is more than 0.5 db
* from the level over the window's last 10 ns. no tone at the output is no reading
let window_end = tone_break + tone_read
let final = (centre ge window_end - 10n) * (centre lt window_end)
let level = mean(amplitude * final) / mean(final)
let level_{$tone_change}_mv = 1e3 * level
print level_{$tone_change}_mv
if level < 1u
  echo "no tone at the output after the break of $tone_change"
else
  let ratio = amplitude / level
  let read = (centre ge tone_break) * (centre lt window_end)
  let outside = read * ((ratio lt 10^(-0.5 / 20)) + (ratio gt 10^(0.5 / 20)))
  let settle_step_us = 1e6 * (vecmax(centre * outside) - tone_break)
  if settle_step_us < 0
    let settle_step_us = 0
  end
  let settle_{$tone_change}_us = settle_step_us
  print settle_{$tone_change}_us settle_step_us
end
