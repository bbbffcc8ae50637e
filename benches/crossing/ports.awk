/^\+/ { if (open) { sub(/^\+/, ""); header = header " " $0 } next }

{ open = 0 }

tolower($1) == ".subckt" && tolower($2) == tolower(cell) { count++; header = $0; open = 1 }

END {
    if (count != 1) exit 1
    words = split(header, word, " ")
    for (k = 3; k <= words && word[k] !~ /=/; k++) printf "%s%s", (k > 3 ? " " : ""), toupper(word[k])
}
