# Compare d_cosim p samples with the RTL testbench's y record
# usage: awk -v int_ratio=17 -v count=200 -f cosim_check.awk expected_y.txt cosim_smoke.data

function code(row,    value, bit) {
    value = 0
    for (bit = 4; bit >= 0; bit--)
        value = value * 2 + (row[bit] > threshold)
    return value
}

BEGIN {
    threshold = 0.6
    edges = 0
    checked = 0
    wrong = 0
    latency_min = 1
    latency_max = 0
    last_rise = -1
    reset_checked = 0
}

# expected sequence
FNR == NR {
    if ($0 !~ /^#/ && NF > 0) expected[++expected_count] = $1
    next
}

# column header
FNR == 1 { next }

{
    # force numbers, since denormals such as 7.9e-311 otherwise compare as strings in mawk
    time = $1 + 0; div = $2 + 0; reset = $3 + 0
    for (bit = 4; bit >= 0; bit--) bits[bit] = $(8 - bit) + 0

    if (FNR > 2) {
        # div rising edge
        if (previous_div <= threshold && div > threshold) {
            crossing = previous_time + (time - previous_time) * (threshold - previous_div) / (div - previous_div)
            last_rise = crossing
            if (!reset_checked) {
                reset_value = code(previous_bits)
                reset_checked = 1
            }
            if (reset > threshold) {
                edges++
                pending = 1
            }
        }

        # sample half a period later
        if (previous_div > threshold && div <= threshold && pending) {
            pending = 0
            if (edges <= count && edges <= expected_count) {
                checked++
                if (code(bits) != int_ratio + expected[edges]) {
                    wrong++
                    if (wrong <= 10)
                        printf "cycle %d: p = %d, expected %d\n", edges, code(bits), int_ratio + expected[edges]
                }
            }
        }

        # p bit changes
        for (bit = 4; bit >= 0; bit--) {
            if ((previous_bits[bit] > threshold) != (bits[bit] > threshold) && last_rise >= 0) {
                crossing = previous_time + (time - previous_time) * (threshold - previous_bits[bit]) / (bits[bit] - previous_bits[bit])
                latency = crossing - last_rise
                if (latency < latency_min) latency_min = latency
                if (latency > latency_max) latency_max = latency
            }
        }
    }

    previous_time = time
    previous_div = div
    for (bit = 4; bit >= 0; bit--) previous_bits[bit] = bits[bit]
}

END {
    passed = 0
    failed = 0
    if (expected_count < count) {
        printf "FAIL expected record holds %d values, %d needed\n", expected_count, count
        failed++
    }
    if (reset_value != int_ratio) {
        printf "FAIL p = %d in reset, expected %d\n", reset_value, int_ratio
        failed++
    } else {
        printf "PASS p = %d in reset\n", reset_value
        passed++
    }
    if (checked < count || wrong > 0) {
        printf "FAIL %d of %d cycles differ, %d compared\n", wrong, count, checked
        failed++
    } else {
        printf "PASS first %d p values match int_ratio + y\n", checked
        passed++
    }
    if (latency_max > 0)
        printf "latency from div rising edge to p bit, both at vdd/2: %.1f to %.1f ps\n", latency_min * 1e12, latency_max * 1e12
    else
        print "no p change after a div edge"
    printf "%d passed, %d failed\n", passed, failed
    exit failed != 0
}
