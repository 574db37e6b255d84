plain = "mixer core"
quote = "say \"hi\""
backslash = "a\\b"
newline = "one\ntwo"
tab = "one\ttwo"
unicode = "\u00b5m"
empty = ""
literal = 'C:\temp\new'
literal_quote = 'say "hi"'
