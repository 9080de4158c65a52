# Error histograms of one corner, a panel per arc class. Called by overdrive-audit findings with
#   -e "settings='...'; data='...'; output='...'"
# where settings defines classes, rows, columns, title, and per class k: label_k, unit_k, width_k, median_k,
# p90_k, count_k, and limit_k with beyond_k, the points that lie past the axis's span of plus or minus limit_k.
load settings
set terminal pngcairo size 1000,760 font ",8"
set output output
set multiplot layout rows, columns title title noenhanced
set style fill solid 0.6 border -1
set boxwidth 0.9 relative
set grid ytics
set key off
bin(x, width) = width * floor(x / width + 0.5)
do for [k = 1:classes] {
  set title sprintf("%s (%d points)", value(sprintf("label_%d", k)), value(sprintf("count_%d", k))) noenhanced
  limit = value(sprintf("limit_%d", k))
  set xrange [-limit:limit]
  set xlabel sprintf("ours against shipped (%s)", value(sprintf("unit_%d", k)))
  set ylabel "points"
  width = value(sprintf("width_%d", k))
  unset label
  set label 1 sprintf("median %.3g %s\n90th percentile of |error| %.3g %s\n%d beyond the axis", value(sprintf("median_%d", k)), value(sprintf("unit_%d", k)), value(sprintf("p90_%d", k)), value(sprintf("unit_%d", k)), value(sprintf("beyond_%d", k))) at graph 0.03, graph 0.92 front noenhanced
  plot data index (k - 1) using (bin($1, width)):(1.0) smooth frequency with boxes lc rgb "#4a7ab5"
}
unset multiplot
