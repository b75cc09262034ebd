* synthetic.sp   write-and-read log of a straight line, one read moved by bump

.param bump=0
.csparam bump={bump}
V1 a 0 1
R1 a 0 1k

* background read 5 of cell 6 carries the bump
.control
op
let pattern = 0
while pattern < 2
  let cell = 0
  while cell < 8
    if pattern = 0
      let level = 0.6 + 0.4 * floor(cell / 4)
    else
      let level = 0.6 + 1.8 * (cell - 2 * floor(cell / 2))
    end
    echo "level_{$&pattern}_{$&cell} = $&level"
    let round = 0
    while round < 16
      let value = 0.69 + 0.998 * level
      if pattern = 0
        if round = 5
          if cell = 6
            let value = value + bump
          end
        end
      end
      echo "read_{$&pattern}_{$&round}_{$&cell} = $&value"
      let round = round + 1
    end
    let cell = cell + 1
  end
  let pattern = pattern + 1
end
.endc
.end
