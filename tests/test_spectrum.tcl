# Spectrum and SNDR of a code record

set spectrum_script [file join $root scripts spectrum.py]
set spectrum_cases [file join $root tests cases]

# Run the spectrum on a case and return one figure
proc spectrum_figure {case figure args} {
    global spectrum_script spectrum_cases
    set output [exec python3 $spectrum_script [file join $spectrum_cases $case] {*}$args 2>@1]
    if {![regexp -line "^$figure = (\\S+)$" $output -> value]} {
        error "no $figure in: $output"
    }
    return $value
}

# Exact answer: a -3 dBFS tone with 60 dB of in-band spurs and large ones outside
expect_near spectrum_known_sndr {spectrum_figure spectrum_tone_spurs.txt sndr_db} 60.0 0.5
expect_near spectrum_tone_level {spectrum_figure spectrum_tone_spurs.txt tone_dbfs} -3.0 0.1
expect_equal spectrum_tone_bin {spectrum_figure spectrum_tone_spurs.txt tone_bin} 67

# White noise at 65 dB: one record's estimate scatters by about 0.3 dB
expect_near spectrum_white_noise {spectrum_figure spectrum_tone_noise.txt sndr_db} 65.0 1.0

# A factor of 2: twice the band takes in the spurs above it, twice the full scale reads 6 dB low
expect_near spectrum_double_band {spectrum_figure spectrum_tone_spurs.txt sndr_db --bandwidth 2e6} 20.0 1.0
expect_near spectrum_double_scale {spectrum_figure spectrum_tone_spurs.txt tone_dbfs --full-scale 4} -9.02 0.1

# Bad records must fail
expect_error spectrum_short {spectrum_figure spectrum_short.txt sndr_db} "*4096 samples, expected 32768*"
expect_error spectrum_garbled {spectrum_figure spectrum_garbled.txt sndr_db} "*not a number*"
expect_error spectrum_missing {spectrum_figure spectrum_absent.txt sndr_db} "*cannot read*"
expect_error spectrum_empty {spectrum_figure empty.txt sndr_db} "*0 samples*"
