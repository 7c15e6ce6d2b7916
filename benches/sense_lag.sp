SENSE lag behind REF on a steady carrier and through a card reply's dips

* CARRIER AND REPLY
* The reply takes depth off the carrier in every other half period of the 847.5 kHz subcarrier,
* from rs to re. The behavioural source is the stimulus only.
.param amp=0.01 depth=0.5
.param fc=13.56e6 fsub={13.56e6/16} tstart=20n rs=3u re=5.36u
bcar src 0 v = {amp}*sin(2*pi*fc*(time-tstart))*u(time-tstart)*(1-{depth}*u(time-rs)*u(re-time)*u(sin(2*pi*fsub*(time-rs))))
rsrc src in 1k

* SUPPLY AND BIAS LINE
vdd vdd 0 {vdd}
vpd pd 0 0
ibl ibl 0 5u

* LIMITER, SENSE AND THEIR LOADS
xlim vdd 0 in ref pd ibl wh_limiter
xrefload ref 0 0 vdd vdd refload sky130_fd_sc_hd__buf_2
crefwire ref 0 20f
xsense vdd 0 in sense pd ibl wh_sense
xflop vdd sense vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtn_1
csensewire sense 0 20f

.control
set num_threads=1
option klu
save v(ref) v(sense)

let period = 1/13.56e6
foreach mv 5 10 20 100 1000
  let ampv = $mv*1e-3
  let depthv = 0.5
  if $mv lt 10
    let depthv = 0
  end
  alterparam amp = $&ampv
  alterparam depth = $&depthv
  reset
  tran 0.5n 6u 0 0.5n
  let vth = 0.5*v(vdd)[0]

  * LOCKED PHASE
  * The sampling edges of a locked loop stay near REF's phase before the reply, because the
  * loop follows REF's own lag in a dip only slowly. Every lag is taken from that phase.
  meas tran tref when v(ref)=$&vth rise=last from=2.4u to=3u

  * LAGS
  * Window 1 is the steady carrier before the reply, window 2 the reply. Edge 1 is SENSE's rise
  * behind REF's rise, edge 2 its fall behind REF's fall.
  foreach window 1 2
    let tfrom = 2.4u
    let tto = 3u
    if $window eq 2
      let tfrom = 3u
      let tto = 5.6u
    end
    foreach edge 1 2
      let low = 99
      let high = -99
      let count = 0
      let k = 1
      while k le 60
        let tx = -1
        if $edge eq 1
          meas tran tx when v(sense)=$&vth rise=$&k from=$&tfrom to=$&tto
        else
          meas tran tx when v(sense)=$&vth fall=$&k from=$&tfrom to=$&tto
        end
        if tx lt tfrom
          break
        end
        let x = tx - tref - ($edge - 1)*period/2
        let lag = x - period*floor(x/period)
        if lag gt 0.75*period
          let lag = lag - period
        end
        if lag lt low
          let low = lag
        end
        if lag gt high
          let high = lag
        end
        let count = count + 1
        let k = k + 1
      end
      let low_ns = low*1e9
      let high_ns = high*1e9
      echo "lag_{$mv}mv_window{$window}_edge{$edge} = $&low_ns $&high_ns ns over $&count edges"
    end
  end
end
.endc
.end
