vce_max-2 = 1
"supply current" = 2
'C:\path' = 3
"" = 4
1234 = 5
"tab\tkey" = 6
