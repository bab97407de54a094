* core: feedback mirror and comparator, the drawn unit
.subckt core iref tap vref hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en ib_dly comp_ok bias_ok imon avdd vss

* mirror loop closed here: fb and g on one node
xmirror iref nb nb ib_cmp ib_dly en avdd vss mirror
xcmp tap vref ib_cmp hyst_en rel cal eq trim4 trim3 trim2 trim1 trim0 imon_en en comp_ok bias_ok imon avdd vss comparator

.ends core
