* fendram cold read

* slice and its stimulus
.include ../ip/fendram_array.spice
.include ../ip/fendram_bitline.spice
.include ../ip/fendram_sense.spice
.include slice.inc
.include stim/cold_read.sp

.param vdd=1.62
.csparam supply={vdd}

.control
set num_threads=1
* save the measured nodes
save v(q0) v(q1) v(sae) v(xsense.xcolumn0.st) v(xsense.xcolumn0.sb) v(xsense.xcolumn1.st) v(xsense.xcolumn1.sb)
tran 0.1n $&t_stop 0 5n

* check each read against the bits stored
let threshold = supply / 2
let wrong_all = 0
let read_all = 0
let split_all = 1e9
foreach part top bottom
  set block = cold_{$part}
  * The count starts at 0, so a missing schedule stops the run below.
  let count = 0
  let count = count_$block
  if count < 1
    echo "error: no reads in $block"
    quit 1
  end
  let first = first_$block
  let top = top_$block
  let first_bit = bit_$block
  let alternate = alternate_$block
  let wrong = 0
  let read = 0
  let block_split = 1e9
  let index = 0
  while index < count
    let cycle = first + index * period
    let early = cycle - period / 4
    let sample = cycle + period / 2
    * alternate the bit by row
    let stored = first_bit
    if alternate * (index - 2 * floor(index / 2)) > 0.5
      let stored = 1 - first_bit
    end

    * find sense enable in this cycle
    * Each meas starts from an impossible value, because a failed meas keeps the one before.
    let sense_time = -1
    meas tran sense_time when v(sae)=$&threshold rise=1 td=$&early > /dev/null
    if sense_time < early
      echo "error: no sense enable in the read at $&cycle s of $block"
      quit 1
    end
    if sense_time > cycle + period / 4
      echo "error: sense enable late in the read at $&cycle s of $block"
      quit 1
    end

    foreach column 0 1
      * sample both latch nodes at SAE
      let top_level = 1e3
      let bottom_level = 1e3
      set top_node = xsense.xcolumn{$column}.st
      set bottom_node = xsense.xcolumn{$column}.sb
      meas tran top_level find v($top_node) when v(sae)=$&threshold rise=1 td=$&early > /dev/null
      meas tran bottom_level find v($bottom_node) when v(sae)=$&threshold rise=1 td=$&early > /dev/null
      if top_level > 100
        echo "error: no top sense node level in column $column at $&cycle s of $block"
        quit 1
      end
      if bottom_level > 100
        echo "error: no bottom sense node level in column $column at $&cycle s of $block"
        quit 1
      end

      * score the split toward the stored bit
      let expected = stored
      if $column > 0
        let expected = 1 - stored
      end
      if top
        let data = top_level
        let reference = bottom_level
      else
        let data = bottom_level
        let reference = top_level
      end
      if expected
        let split = (reference - data) * 1000
      else
        let split = (data - reference) * 1000
      end
      if split < block_split
        let block_split = split
      end

      * sample the held Q
      let level = 1e3
      meas tran level find v(q$column) at=$&sample > /dev/null
      if level > 100
        echo "error: no Q$column sample at $&sample s of $block"
        quit 1
      end
      * score the held Q
      if level < 0.2 * supply
        let read = read + 1
        if expected
          let wrong = wrong + 1
        end
      else
        if level > 0.8 * supply
          let read = read + 1
          if expected eq 0
            let wrong = wrong + 1
          end
        else
          echo "Q$column undecided at $&level V in the read at $&cycle s of $block"
          let wrong = wrong + 1
        end
      end
    end
    let index = index + 1
  end
  echo "$block: $&read reads, $&wrong wrong, split $&block_split mV at least"

  * add the block to the run
  let wrong_all = wrong_all + wrong
  let read_all = read_all + read
  if block_split < split_all
    let split_all = block_split
  end
end

* print the figures
let errors = wrong_all
let bits_read = read_all
let worst_split_mv = split_all
echo "errors = $&errors"
echo "bits_read = $&bits_read"
echo "worst_split_mv = $&worst_split_mv"
.endc

.end
