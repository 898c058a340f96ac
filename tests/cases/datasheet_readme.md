The core measures 302.0 um by 231.8 um (70,004 um2).
