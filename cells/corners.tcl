# Corners outside the limits files, run once per block by make crossings
# and make primitives-checks

namespace eval corners {
    # cold corners take high passives and hot ones low
    variable crossings {
        ss_hot  {process ss vdd 1.32 temp 85 res low cap low}
        ff_cold {process ff vdd 1.08 temp -40 res high cap high}
        fs_cold {process fs vdd 1.08 temp -40 res high cap high}
        fs_hot  {process fs vdd 1.32 temp 85 res low cap low}
        sf_cold {process sf vdd 1.08 temp -40 res high cap high}
        sf_hot  {process sf vdd 1.32 temp 85 res low cap low}
    }
}

# [[corner]] entries of a signoff configuration
proc corners::config_text {corners} {
    set text ""
    dict for {corner entry} $corners {
        dict with entry {
            append text "\n\[\[corner\]\]\nname = \"$corner\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$res\"\ncap = \"$cap\"\n"
        }
    }
    return $text
}
