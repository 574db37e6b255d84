# whole-line comment
  # indented comment

gain = 2.0 # after a value
label = "a # b" # hash inside a string
[bench] # after a header
name = 'x#y'
