divider_ratio
* ----------------------------------------------------------------------------
* divider_ratio.sp   divider ratio at a 6.0 V rail
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
vrail     vhv    0    6.0
xdivider  vhv fb 0 tb_divider

* ============================================================================
* Measures
* ============================================================================
.control
op
let ratio           = v(fb)/v(vhv)
let ratio_error_pct = abs(ratio/0.2 - 1)*100
let rail_ua         = -i(vrail)*1e6
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "rail_ua = $&rail_ua"
.endc
.end
