* width code search on a two-trigger burst (triggers at 5 and 15 ns), read on the second pulse
* needs the bench's vw2, vw1, vw0 (bit levels 0 or 1) and nodes outp, outn

.control
set num_threads=1
let widths = vector(8) * 0 - 1
let code = 0
let bit = 4
let pending = 0
let trial = 0
let w2 = 0
let w1 = 0
let w0 = 0

while bit >= 1 | pending < 2
  if bit >= 1
    let trial = code + bit
  else
    let trial = code + pending
    let pending = pending + 1
    if trial > 7
      continue
    end
    if widths[trial] > 0
      continue
    end
  end

  let w2 = floor(trial / 4)
  let w1 = floor(trial / 2) - 2 * w2
  let w0 = trial - 2 * floor(trial / 2)
  alter vw2 dc = w2
  alter vw1 dc = w1
  alter vw0 dc = w0
  tran 10p 24.5n 0 20p
  let vdiff = v(outp) - v(outn)
  meas tran base avg vdiff from=14.75n to=15.05n
  meas tran top max vdiff from=15.05n to=24.5n
  let half = base + (top - base) / 2
  meas tran left when vdiff=$&half rise=1 td=15.05n
  meas tran right when vdiff=$&half fall=1 td=15.05n
  let widths[trial] = right - left
  destroy all

  if bit >= 1
    if widths[trial] <= 1n
      let code = trial
    end
    let bit = floor(bit / 2)
  end
end

if code < 7
  if abs(widths[code + 1] - 1n) < abs(widths[code] - 1n)
    let code = code + 1
  end
end

let w2 = floor(code / 4)
let w1 = floor(code / 2) - 2 * w2
let w0 = code - 2 * floor(code / 2)
alter vw2 dc = w2
alter vw1 dc = w1
alter vw0 dc = w0
echo "code = $&code"
.endc
