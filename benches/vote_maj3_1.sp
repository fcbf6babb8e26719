vote of hitmr_maj3_1: every single-input change between the eight input vectors, X sampled after each step

* The inputs walk an Euler tour of the input cube from ABC = 000, so each of the 24 ordered
* one-bit changes happens once and every vector is held at least twice. A step is 2 ns, each
* change ramps in 100 ps, and X is sampled at the end of its step, just before the next change.
* step k holds 000 100 000 010 110 010 000 001 101 001 011 111 101 111 110 100 101 100 110 111 011 010 011 001 000

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0
+ 2n 0 2.1n {vdd}
+ 4n {vdd} 4.1n 0
+ 8n 0 8.1n {vdd}
+ 10n {vdd} 10.1n 0
+ 16n 0 16.1n {vdd}
+ 18n {vdd} 18.1n 0
+ 22n 0 22.1n {vdd}
+ 40n {vdd} 40.1n 0
+ )
vb b 0 pwl(0 0
+ 6n 0 6.1n {vdd}
+ 12n {vdd} 12.1n 0
+ 20n 0 20.1n {vdd}
+ 24n {vdd} 24.1n 0
+ 26n 0 26.1n {vdd}
+ 30n {vdd} 30.1n 0
+ 36n 0 36.1n {vdd}
+ 46n {vdd} 46.1n 0
+ )
vc c 0 pwl(0 0
+ 14n 0 14.1n {vdd}
+ 28n {vdd} 28.1n 0
+ 32n 0 32.1n {vdd}
+ 34n {vdd} 34.1n 0
+ 38n 0 38.1n {vdd}
+ 42n {vdd} 42.1n 0
+ 44n 0 44.1n {vdd}
+ 48n {vdd} 48.1n 0
+ )
xdut x a b c vdd vss hitmr_maj3_1
cload x 0 10f

.tran 10p 50n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let step = 2e-9
let ramp = 100e-12
* X expected in each step, the majority
compose expected values 0 0 0 0 1 0 0 0 1 0 1 1 1 1 1 0 1 0 1 1 1 0 1 0 0
let correct = 1
let worst = 0
let before = 0
let k = 0
while k < 25
  let sample = (k + 1) * step
  meas tran level find v(x) at=$&sample
  let high = level gt half
  if high ne expected[k]
    let correct = 0
  end
  * time only a change whose output did switch, so that its crossing exists
  if k gt 0
    if high ne before
      let start = k * step
      meas tran crossing when v(x)=$&half td=$&start cross=1
      let delay = crossing - start - ramp / 2
      if delay gt worst
        let worst = delay
      end
    end
  end
  let before = high
  let k = k + 1
end
let worst_delay_ps = 1e12 * worst
echo "correct = $&correct"
echo "worst_delay_ps = $&worst_delay_ps"
.endc

.end
