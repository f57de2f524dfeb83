* kompa_popcount_tb ones count and empty-word forcing

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/kompa_fa.sp
.include ../../spice/kompa_popcount.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3

* step the inputs from one word to the next at 1 ns (word = D + 4096 VALID + 8192 WE)
.func bit(x, n) {floor((x + 0.5) / pow(2, n)) - 2 * floor((x + 0.5) / pow(2, n + 1))}
.func level(n) {vdd * (bit(v(before), n) * (1 - v(step)) + bit(v(after), n) * v(step))}
VBEFORE before 0 0
VAFTER after 0 0
VSTEP step 0 pwl(0 0 1n 0 1.05n 1)
BD0 d0 0 v=level(0)
BD1 d1 0 v=level(1)
BD2 d2 0 v=level(2)
BD3 d3 0 v=level(3)
BD4 d4 0 v=level(4)
BD5 d5 0 v=level(5)
BD6 d6 0 v=level(6)
BD7 d7 0 v=level(7)
BD8 d8 0 v=level(8)
BD9 d9 0 v=level(9)
BD10 d10 0 v=level(10)
BD11 d11 0 v=level(11)
BVALID valid 0 v=level(12)
BWE we 0 v=level(13)

VDDP vddp 0 {vdd}
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 valid we c0 c1 c2 c3 vddp 0 kompa_popcount

* load each count line with a register D input
CL0 c0 0 3f
CL1 c1 0 3f
CL2 c2 0 3f
CL3 c3 0 3f

.control
set num_threads=1
option noinit
let vsup = @VDDP[dc]
echo vdd = $&vsup
let mid = vsup / 2
let vectors = 0
let errors = 0
let worst = 0
let worst_vector = -1
let count_before = -1
set word_before = 4096

* step through the words: edge cases, every count three times, then the forcing
foreach word 4096 8191 4096 4223 8064 4351 5461 6826
+ 7931 15706 12361 5496 4160 12288 8191 7741 16379 12801 5652 13736 5983
+ 16383 14419 12544 4184 16379 5248 12463 6617 16311 15737 4096 7669 12594
+ 4793 4096 15710 12928 8177 15205 4160 5392 16311 12838 16383 16379 5936
+ 8192 291 12287 15 8207 12303 10240 14336 8190
  alter vbefore $word_before
  alter vafter $word
  tran 10p 4n 0 40p

  * expect the ones count of D, or 1111 for WE high and VALID low
  let rest = $word
  let count = 0
  repeat 12
    let count = count + rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
  end
  if rest = 2
    let count = 15
  end
  if count_before < 0
    let count_before = count
  end

  * read each count line 2.9 ns after the step, and time its last crossing of mid-supply
  * A line that keeps its level has no crossing, so only a line that must switch fails without one.
  let b = 0
  while b < 4
    let expected = floor(count / 2^b) - 2 * floor(count / 2^(b + 1))
    let expected_before = floor(count_before / 2^b) - 2 * floor(count_before / 2^(b + 1))
    let reading = -1
    meas tran reading find v(c$&b) at=3.9n
    if (reading = -1) | ((expected = 1) & (reading < 0.8 * vsup)) | ((expected = 0) & (reading > 0.2 * vsup))
      let errors = errors + 1
      echo "mismatch at vector $&vectors (word $word): C$&b reads $&reading, expected $&expected"
    end
    let crossing = -1
    meas tran crossing when v(c$&b)=$&mid cross=last from=1n to=3.98n
    if crossing > 0
      if crossing - 1.025n > worst
        let worst = crossing - 1.025n
        let worst_vector = vectors
      end
    else
      if expected <> expected_before
        let errors = errors + 1
        echo "no edge at vector $&vectors (word $word): C$&b"
      end
    end
    let b = b + 1
  end

  let count_before = count
  set word_before = $word
  let vectors = vectors + 1
  destroy all
end

let worst_ps = worst * 1e12
echo "popcount.vectors = $&vectors"
echo "popcount.errors = $&errors"
echo "popcount.t_d_to_c_worst_ps = $&worst_ps"
echo "popcount.worst_vector = $&worst_vector"
if errors = 0 & worst > 0 & vectors = 56
  echo "BLOCK PASS"
else
  echo "BLOCK FAIL"
end
.endc
.end
