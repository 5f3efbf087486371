kind = "analog"
[[spec]
name = "supply"
