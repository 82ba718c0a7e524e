magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798063036
<< checkpaint >>
rect -2000 -2100 4200 2500
use check_edge  e1
timestamp 1798063036
transform 1 0 0 0 1 -100
box 0 0 200 600
use check_edge  e2
timestamp 1798063036
transform 1 0 2000 0 1 -100
box 0 0 200 600
use check_unit  u1
timestamp 1798063036
transform 1 0 400 0 1 0
box 0 0 200 400
use check_unit  u2
timestamp 1798063036
transform 1 0 803 0 1 0
box 0 0 200 400
use check_unit  u3
timestamp 1798063036
transform 1 0 1200 0 1 0
box 0 0 200 400
use check_unit  u4
timestamp 1798063036
transform 1 0 1600 0 1 0
box 0 0 200 400
<< properties >>
string elaprim_array e1 u1 u2 u3 u4 e2
string elaprim_dict units {{rppd 2} {rppd 2}} ring none
string elaprim_generator resarray
string elaprim_groups {a {u1 u4}} {b {u2 u3}}
<< end >>
