# settle code from a majority trip: the search stops at the first code whose tap lies below the trip, and code k
# sits at (50 + 3k)/360 of the supply; usage: awk -v trip=V -v supply=V -v margin=N -f settle_code.awk
BEGIN {
  if (trip !~ /^[0-9.eE+-]+$/ || supply !~ /^[0-9.eE+-]+$/ || margin !~ /^[0-9]+$/ || trip <= 0 || supply <= 0) {
    print "error: settle code needs a positive trip and supply and a margin, got " trip " " supply " " margin
    exit 1
  }
  x = 120 * trip / supply - 50 / 3
  code = (x == int(x)) ? x - 1 : (x > 0 ? int(x) : int(x) - 1)
  if (code < 0) code = 0
  if (code > 31) code = 31
  settle = code + margin
  if (settle > 31) settle = 31
  print code, settle
}
