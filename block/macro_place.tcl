# MACRO PLACE
# The macro sits on a row edge, on multiples of 0.48 um in x and 0.42 um in y,
# so that its pins meet the router grid.
place_macro -macro_name stack -location {58.56 52.92} -orientation R0

# DATA PIN CHANNEL
# A soft blockage keeps the global placer's cells out of the 9.6 um in front
# of the macro's left edge, where its 128 D pins arrive on Metal3. Without it
# the detailed router spent two extra iterations on shorts there.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set channel [odb::dbBlockage_create $block [expr {round(48.96 * $dbu)}] [expr {round(52.92 * $dbu)}] \
    [expr {round(58.56 * $dbu)}] [expr {round(114.24 * $dbu)}]]
$channel setSoft
