strongarm node levels in the held and asleep states

* Supply, clk low and both inputs at one level
vdd vdd 0 {vdd}
vclk clk 0 0
vin in 0 0

* One comparator holding each decision
xlow in in clk out_low vdd 0 strongarm
xhigh in in clk out_high vdd 0 strongarm
.nodeset v(out_low)=0 v(xlow.qb)={vdd} v(out_high)={vdd} v(xhigh.qb)=0

* Test currents, one for each node
ilowclkb 0 xlow.clkb 0
ilowtail 0 xlow.tail 0
ilowpp 0 xlow.pp 0
ilowpn 0 xlow.pn 0
ilowxp 0 xlow.xp 0
ilowxn 0 xlow.xn 0
ilowsb 0 xlow.sb 0
ilowrb 0 xlow.rb 0
ilowq_m 0 xlow.q_m 0
ilowqb 0 xlow.qb 0
ilowqb_m 0 xlow.qb_m 0
ioutlow 0 out_low 0
ihighclkb 0 xhigh.clkb 0
ihightail 0 xhigh.tail 0
ihighpp 0 xhigh.pp 0
ihighpn 0 xhigh.pn 0
ihighxp 0 xhigh.xp 0
ihighxn 0 xhigh.xn 0
ihighsb 0 xhigh.sb 0
ihighrb 0 xhigh.rb 0
ihighq_m 0 xhigh.q_m 0
ihighqb 0 xhigh.qb 0
ihighqb_m 0 xhigh.qb_m 0
iouthigh 0 out_high 0

.control
set num_threads=1
set worst = 0
set weak = 0

* Step 1 pA into each node in turn, with the inputs at 0 V (replica asleep) and 0.4 V
foreach level 0 0.4
  alter vin dc = $level
  foreach side low high
    foreach node clkb tail pp pn xp xn sb rb q_m qb qb_m
      op
      let before = v(x{$side}.$node)
      set before = $&before
      alter i$side$node dc = 1p
      op
      alter i$side$node dc = 0
      let shift = abs(v(x{$side}.$node) - $before) * 1e3
      echo "inputs at $level V, out $side: $node at $before V, $&shift mV/pA"
      if shift gt $worst
        set worst = $&shift
      end
      if shift gt 1
        let count = $weak + 1
        set weak = $&count
      end
    end

    * Latch output
    op
    let before = v(out_$side)
    set before = $&before
    alter iout$side dc = 1p
    op
    alter iout$side dc = 0
    let shift = abs(v(out_$side) - $before) * 1e3
    echo "inputs at $level V, out $side: out at $before V, $&shift mV/pA"
    if shift gt $worst
      set worst = $&shift
    end
  end
end

echo "held_shift_max_mv_per_pa = $worst"
echo "held_weak_nodes = $weak"
.endc
.end
