elaprim::define resarray pair {
    units {{rppd 4} {rppd 2}}
}
