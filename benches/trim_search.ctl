* trim search shared by every bench: the code whose centre lies nearest 3 mhz
* centre is the midpoint of the outer -3 db edges, never the peak of the flat top.
* 301 points, 20 khz apart, with the edges interpolated: against 601 points the response bench at tt
* gave the same centre, band, gain and image rejection to four digits and a trim step of 13.804
* against 13.809%, in half the time of every bench's search
.control
set wr_singlescale
set wr_vecnames
setplot const
let best = -1
let bestdist = 1e12
let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac lin 301 1meg 7meg
  wrdata resp_p{$&code}.txt v(out_i) v(out_q)

  * a failed meas keeps its old value, so each one starts from a sentinel
  let peak = -1
  let flo = -1
  let fhi = -1
  meas ac peak max vm(out_i)
  let edge = peak / sqrt(2)
  meas ac flo when vm(out_i)=$&edge rise=1
  meas ac fhi when vm(out_i)=$&edge fall=last
  if peak <= 0 or flo <= 0 or fhi <= flo
    echo "trim search failed at code $&code"
    quit 1
  end
  let fmid = (flo + fhi) / 2
  echo "search code $&code centre $&fmid"
  if abs(fmid - 3e6) < bestdist
    let bestdist = abs(fmid - 3e6)
    let best = code
  end
  let code = code + 1
end
echo "code = $&best"

* leave the chosen code applied
let bit0 = best % 2
let bit1 = floor(best / 2) % 2
let bit2 = floor(best / 4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
reset
.endc
