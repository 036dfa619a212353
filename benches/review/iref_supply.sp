Bias branch Iref against supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Rref length
* 1708 um of res_high_po_0p35 reads 1.70 Mohm at tt and 27 C.
.param rref_l = 1708

* bias branch
* W = 36 um puts Iref near 0.49 uA at tt, 27 C and 1.2 V with this Rref.
vdd vdd 0 1.2
xrref vdd bias 0 sky130_fd_pr__res_high_po_0p35 l={rref_l}
xm8 bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=4

.control
* use one thread
set num_threads=1

* sweep temperature and supply
foreach celsius -40 27 125
  option temp=$celsius
  foreach supply 1.08 1.2 1.32
    alter vdd dc=$supply
    op

    * print iref and total
    * The total is Iref plus the 3x tail and the 10x second stage, with exact
    * mirror ratios, because only the bias branch is simulated.
    let iref_ua = -i(vdd) * 1e6
    let total_ua = 14 * iref_ua
    let vgs8 = v(bias)
    let rref_mohm = (v(vdd) - v(bias)) / -i(vdd) / 1e6
    echo "point temp $celsius vdd $supply iref_ua $&iref_ua total_ua $&total_ua vgs8 $&vgs8 rref_mohm $&rref_mohm"
  end
end
.endc

.end
