hpw_bias trim code sweep at 27 C

* options
.option method=gear reltol=1e-4

* parameters
.param trim_code=3

* trim inputs
vtrim2 trim2s 0 {vdd*floor(trim_code/4)}
rtrim2 trim2s trim2 1k
vtrim1 trim1s 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rtrim1 trim1s trim1 1k
vtrim0 trim0s 0 {vdd*(trim_code-2*floor(trim_code/2))}
rtrim0 trim0s trim0 1k

* supplies, up in 10 ns
vh vddh 0 pwl(0 0 10n {vddh})
vl vdd 0 pwl(0 0 10n {vdd})
ren vdd en 1k

* device under test and its loads
xdut en trim2 trim1 trim0 iq icmp iring vddh vdd 0 hpw_bias
vmq iq q 0
xlq q q 0 0 sg13_hv_nmos w=2u l=1u
vmc icmp c 0
xlc c c 0 0 sg13_hv_nmos w=2u l=1u
vmr iring r 0
xlr r r 0 0 sg13_lv_nmos w=4u l=1u

* control
.control
set num_threads=1
save i(vmq)

* sweep every code at 27 C
let code = 0
while code < 8
  alterparam trim_code = $&code
  reset
  option temp=27
  tran 1n 1.5u 0 20n
  meas tran iq_avg avg i(vmq) from=1.3u to=1.5u
  let iq_ua = iq_avg * 1e6
  echo "iq_code$&code = $&iq_ua"
  destroy
  let code = code + 1
end

echo "deck_done = 1"
.endc

.end
