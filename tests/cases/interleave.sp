stdout lines with messages on stderr between them
r1 a 0 1k
v1 a 0 1
.control
let k = 0
while k < 600
  echo value $&k 1.234567890123
  if k % 50 = 0
    shell echo message on stderr 1>&2
  end
  let k = k + 1
end
quit
.endc
.end
