# Error histograms of one corner, a panel per arc class. Called by overdrive-audit findings with
#   -e "settings='...'; data='...'; output='...'"
# where settings defines classes, rows, columns, title, and per class k: label_k, unit_k, width_k, median_k,
# p90_k, count_k, and limit_k with beyond_k, the points that lie past the axis's span of plus or minus limit_k.
load settings
set terminal pngcairo size 1200,960 font ",8"
set output output
set multiplot layout rows, columns title title noenhanced
set style fill solid 0.6 border -1
set grid ytics
set key off
bin(x, width) = width * floor(x / width + 0.5)
do for [k = 1:classes] {
  unit = value(sprintf("unit_%d", k))
  set title sprintf("%s (%d points, %d beyond the axis)\nmedian %.4g %s\n90th percentile of |error| %.4g %s", value(sprintf("label_%d", k)), value(sprintf("count_%d", k)), value(sprintf("beyond_%d", k)), value(sprintf("median_%d", k)), unit, value(sprintf("p90_%d", k)), unit) noenhanced
  limit = value(sprintf("limit_%d", k))
  set xrange [-limit:limit]
  # about four ticks, on a 1, 2, 5 step
  raw = limit / 2.0
  magnitude = 10.0 ** floor(log10(raw))
  ratio = raw / magnitude
  step = (ratio < 1.5 ? 1 : ratio < 3.5 ? 2 : ratio < 7.5 ? 5 : 10) * magnitude
  set xtics step
  set xlabel sprintf("ours against shipped (%s)", unit)
  set ylabel "points"
  width = value(sprintf("width_%d", k))
  set boxwidth 0.9 * width absolute
  plot data index (k - 1) using (bin($1, width)):(1.0) smooth frequency with boxes lc rgb "#4a7ab5"
}
unset multiplot
