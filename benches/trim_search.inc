* Offset trim search at zero signal
* Include before the bench's own .control block: ngspice 45 runs the .control blocks of a deck and its includes in deck order.
* The transient after the search runs on KLU, about four times as fast as
* the sparse solver on the extracted detector. At the default gmin of
* 1e-12 S KLU failed the operating point of some extracted mismatch
* samples, whose rsil loads write their heads as voltage branches, and
* 1e-10 S brought all of them through and moved one sample's reading by
* 24 uV. KLU then found the same codes in the search, but no faster, so the
* search stays on the sparse solver. Every operating point here needed gmin
* stepping after a hundred failed direct iterations, so noopiter starts
* there: one search took 25 CPU s against 107.
.option noopiter gmin=1e-10
.control
option sparse
* search state
* Every op opens a new plot, and a vector made after one op is out of reach
* after the next, so all of them are made here in the constant plot.
let aim = -0.45
let tie = 1e-6
let high = 0
let start = 0
let direction = 1
let sign = 0
let steps = 0
let reading = 0
let found = 0
let code = 0
let pin = 0
let zero = 0

* sign from the reading at magnitude 0
foreach bit 0 1 2 3 4 5 6 7
  alter vtrim$bit dc = 0
end
op
let high = v(vdd)
let start = v(drvp) - v(drvn)

* Readings within 1 uV of each other count as equal, so a reading at the
* aim keeps the sign at 0 and one halfway between two codes keeps the lower
* magnitude, whatever the rounding.
if start - aim > tie
  let sign = 1
  let direction = -1
  alter vtrim7 dc = $&high
end

* magnitude bits, kept while short of the aim
foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = $&high
  op
  let reading = v(drvp) - v(drvn)
  if direction * (reading - aim) < 0
    let steps = steps + 2^$bit
  else
    alter vtrim$bit dc = 0
  end
end

* The bits stop on the last magnitude short of the aim, so the next one up
* may be nearer. Keeping the nearer of the two holds the result within half
* a step of the aim.
op
let found = v(drvp) - v(drvn)
let zero = found
if steps < 127
  let code = steps + 1
  foreach bit 0 1 2 3 4 5 6
    let pin = high * (floor(code / 2^$bit) % 2)
    alter vtrim$bit dc = $&pin
  end
  op
  let reading = v(drvp) - v(drvn)
  if abs(found - aim) - abs(reading - aim) > tie
    let steps = code
    let zero = reading
  else
    let code = steps
    foreach bit 0 1 2 3 4 5 6
      let pin = high * (floor(code / 2^$bit) % 2)
      alter vtrim$bit dc = $&pin
    end
  end
end

* figures
* A search that ends at full scale has no code left past the aim, and its
* reading may sit in the window by chance, so zero_v prints as failed.
let code = 128 * sign + steps
echo "trim_code = $&code"
if steps = 127
  echo "zero_v = failed"
  echo "trim_end_reading_v = $&zero"
else
  echo "zero_v = $&zero"
end

* leave only the code set
unlet aim tie high start direction sign steps reading found code pin zero
destroy all
option klu
.endc
