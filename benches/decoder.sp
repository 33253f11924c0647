decoder sweep over all 16 addresses
.include cells/decoder.sp

vdd vdd 0 {vdd}

* one address a step of 3 ns, WLEN high from 0.5 to 2.5 ns into the step
va0 sa0 0 pulse(0 {vdd} 3n 100p 100p 2.9n 6n)
va0b sa0b 0 pulse({vdd} 0 3n 100p 100p 2.9n 6n)
va1 sa1 0 pulse(0 {vdd} 6n 100p 100p 5.9n 12n)
va1b sa1b 0 pulse({vdd} 0 6n 100p 100p 5.9n 12n)
va2 sa2 0 pulse(0 {vdd} 12n 100p 100p 11.9n 24n)
va2b sa2b 0 pulse({vdd} 0 12n 100p 100p 11.9n 24n)
va3 sa3 0 pulse(0 {vdd} 24n 100p 100p 23.9n 48n)
va3b sa3b 0 pulse({vdd} 0 24n 100p 100p 23.9n 48n)
vwlen swlen 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 3n)

* pin drivers
xba0 sa0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba0b sa0b 0 0 vdd vdd a0b sky130_fd_sc_hd__buf_2
xba1 sa1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba1b sa1b 0 0 vdd vdd a1b sky130_fd_sc_hd__buf_2
xba2 sa2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba2b sa2b 0 0 vdd vdd a2b sky130_fd_sc_hd__buf_2
xba3 sa3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xba3b sa3b 0 0 vdd vdd a3b sky130_fd_sc_hd__buf_2
xbwlen swlen 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2

xdecoder a0 a0b a1 a1b a2 a2b a3 a3b wlen 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 decoder

* address and WLEN wires
ca0 a0 0 5f
ca0b a0b 0 5f
ca1 a1 0 5f
ca1b a1b 0 5f
ca2 a2 0 5f
ca2b a2b 0 5f
ca3 a3 0 5f
ca3b a3b 0 5f
cwlen wlen 0 6f

* word lines, 32 access gates and 48 um of wire each
cwl0 wl0 0 35f
cwl1 wl1 0 35f
cwl2 wl2 0 35f
cwl3 wl3 0 35f
cwl4 wl4 0 35f
cwl5 wl5 0 35f
cwl6 wl6 0 35f
cwl7 wl7 0 35f
cwl8 wl8 0 35f
cwl9 wl9 0 35f
cwl10 wl10 0 35f
cwl11 wl11 0 35f
cwl12 wl12 0 35f
cwl13 wl13 0 35f
cwl14 wl14 0 35f
cwl15 wl15 0 35f
crwl rwl 0 15f

.tran 10p 48.5n

.control
run
linearize v(vdd) v(rwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* a short run or a missing sample counts as failures rather than passing unsampled
let errors = 0
if length(time) < 4851
  let errors = errors + 1000
end
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]

* middle of each WLEN pulse: the addressed row and RWL above 90% of VDD, all others below 10%
* then 0.45 ns into the next step: every line below 10%
let step = 0
while step < 16
  let kmid = floor((step*3e-9 + 1.5e-9)/10p + 0.5)
  let kgap = floor((step*3e-9 + 3.45e-9)/10p + 0.5)
  let row = 0
  while row < 16
    let during = 1e3
    let during = v(wl{$&row})[kmid]
    let after = 1e3
    let after = v(wl{$&row})[kgap]
    if (during > 100) | (after > 100)
      let errors = errors + 1
    end
    if row = step
      if during < vhigh
        let errors = errors + 1
      end
    else
      if during > vlow
        let errors = errors + 1
      end
    end
    if after > vlow
      let errors = errors + 1
    end
    let row = row + 1
  end
  let during = 1e3
  let during = v(rwl)[kmid]
  let after = 1e3
  let after = v(rwl)[kgap]
  if (during > 100) | (during < vhigh) | (after > vlow)
    let errors = errors + 1
  end
  let step = step + 1
end
echo "decoder_errors = $&errors"
.endc
.end
