[[spec]
