* Ring crossings for the model
* The deck that includes this has run the transient and defined the vectors
* d0 to d3 (ph k - ph k+4), en_rise (the release) and count (the crossings to
* time). Each crossing is printed after en_rise, so that its six digits
* resolve 10 fs.
.control
* find the crossings from the held phase 4
* Crossing n takes the ring into phase j = 4 + n modulo 8: pair j rises for
* j below 4, and pair j - 4 falls otherwise.
let crossings = vector(count + 1)
let previous = en_rise
let n = 1
while n <= count
  let j = 4 + n - 8 * floor((4 + n) / 8)
  let pair = j - 4 * floor(j / 4)
  if j < 4
    meas tran crossing when d$&pair=0 rise=1 td=$&previous
  else
    meas tran crossing when d$&pair=0 fall=1 td=$&previous
  end
  let after = crossing - en_rise
  echo "crossing_$&n = $&after"
  let crossings[n] = crossing
  let previous = crossing + 10e-12
  let n = n + 1
end
.endc
