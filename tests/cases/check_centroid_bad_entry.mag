magic
tech ihp-sg13g2
timestamp 1798063036
<< checkpaint >>
rect -1000 -1050 2100 1250
use check_edge  e1
timestamp 1798063036
transform 1 0 0 0 1 -50
box 0 0 100 300
use check_edge  e2
timestamp 1798063036
transform 1 0 1000 0 1 -50
box 0 0 100 300
use check_unit  u1
timestamp 1798063036
transform 1 0 200 0 1 0
box 0 0 100 200
use check_unit  u2
timestamp 1798063036
transform 1 0 400 0 1 0
box 0 0 100 200
use check_unit  u3
timestamp 1798063036
transform 1 0 600 0 1 0
box 0 0 100 200
use check_unit  u4
timestamp 1798063036
transform 1 0 800 0 1 0
box 0 0 100 200
<< properties >>
string elaprim_array e1 u1 u2 u3 u4 e2
string elaprim_dict units {{rppd 2} {rppd 2}} ring none
string elaprim_generator resarray
string elaprim_groups {a {u1 u4}} {b}
<< end >>
