# Periods of div against the p shown in each, from divider_smoke.txt
# usage: awk -v period=SECONDS -f divider_check.awk divider_smoke.txt
# The dac bridge starts some of its ramps up to 2 ps late, so a period may miss its
# count by 0.01 of a VCO cycle.
NR > 1 {
    t = $1 + 0; d = $2 + 0
    if (previous < 0.6 && d >= 0.6) {
        edge = last_t + (0.6 - previous) * (t - last_t) / (d - previous)
        if (count > 1) {
            cycles = (edge - start) / period
            if (cycles - code > 0.01 || code - cycles > 0.01) {
                failed++
                printf "period at %.4g s: %.4f VCO cycles, p = %d\n", start, cycles, code
            } else
                passed++
        }
        start = edge; count++; code = -1; sample = edge + 4e-9
    }
    if (code < 0 && count > 0 && t >= sample)
        code = ($3 > 0.6) + 2 * ($4 > 0.6) + 4 * ($5 > 0.6) + 8 * ($6 > 0.6) + 16 * ($7 > 0.6)
    previous = d; last_t = t
}
END {
    if (passed + failed < 90) { print "only " passed + failed " periods checked"; failed++ }
    print passed " passed, " failed + 0 " failed"
}
