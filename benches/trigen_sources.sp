* trigen charge and discharge source sweep
vsupply nsupply 0 {vdd}
rsupply nsupply vdd 1
vground vss 0 0
itrim vdd itrim 5u
ibias vdd ibias 1u
vhigh vh 0 1.2
vlow vl 0 1.2
vramp vtri 0 0.55
xdut vdd vss itrim ibias vh vl vtri clk en enb trigen
ven en vdd 0
venb enb vss 0

.control
* thresholds above vtri hold the latch in charge, below it in discharge
alter vhigh dc = 1.2
alter vlow dc = 1.2
dc vramp 0.35 0.75 0.01
let charge = abs(i(vramp))
let charge_span_pct = (vecmax(charge) - vecmin(charge)) / charge[20] * 100
set charge_span_pct = "$&charge_span_pct"
alter vramp dc = 0.55
dc vsupply 1.08 1.32 0.01
let charge_supply = abs(i(vramp))
let charge_supply_pct = (vecmax(charge_supply) - vecmin(charge_supply)) / charge_supply[12] * 100
set charge_supply_pct = "$&charge_supply_pct"

alter vhigh dc = 0
alter vlow dc = 0
dc vramp 0.35 0.75 0.01
let discharge = abs(i(vramp))
let discharge_span_pct = (vecmax(discharge) - vecmin(discharge)) / discharge[20] * 100
set discharge_span_pct = "$&discharge_span_pct"
alter vramp dc = 0.55
dc vsupply 1.08 1.32 0.01
let discharge_supply = abs(i(vramp))
let discharge_supply_pct = (vecmax(discharge_supply) - vecmin(discharge_supply)) / discharge_supply[12] * 100
set discharge_supply_pct = "$&discharge_supply_pct"

* source over input current against its value at 27 c, the drift that neither the slope nor the trim removes
alter vsupply dc = {vdd}
alter vramp dc = 0.55
op
let discharge_ratio = abs(i(vramp)) / 5e-6
set discharge_ratio = "$&discharge_ratio"
alter vhigh dc = 1.2
alter vlow dc = 1.2
op
let charge_ratio = abs(i(vramp)) / 5e-6
set charge_ratio = "$&charge_ratio"
option temp = 27
op
let charge_ratio_27 = abs(i(vramp)) / 5e-6
set charge_ratio_27 = "$&charge_ratio_27"
alter vhigh dc = 0
alter vlow dc = 0
op
let discharge_ratio_27 = abs(i(vramp)) / 5e-6
set discharge_ratio_27 = "$&discharge_ratio_27"
let charge_ratio_drift = 100 * ($charge_ratio / $charge_ratio_27 - 1)
let discharge_ratio_drift = 100 * ($discharge_ratio / $discharge_ratio_27 - 1)

echo charge_span_pct = $charge_span_pct
echo discharge_span_pct = $discharge_span_pct
echo charge_supply_pct = $charge_supply_pct
echo discharge_supply_pct = $discharge_supply_pct
echo "charge_ratio_drift_pct = $&charge_ratio_drift"
echo "discharge_ratio_drift_pct = $&discharge_ratio_drift"
.endc
.end
